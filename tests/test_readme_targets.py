"""Tests of the README targets' layout check, and the check on this project"""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "readme_targets"
sys.path.insert(0, str(ROOT / "tools"))
import readme_targets  # noqa: E402


class ParseTest(unittest.TestCase):
    def test_targets_in_order_once(self):
        print("readme_targets: README commands in order, each once")
        text = "Run `make path`, then `make test`.\n`make path` again, and `make -n` is no target."
        self.assertEqual(readme_targets.readme_targets(text), ["path", "test"])

    def test_readme_without_commands_fails(self):
        print("readme_targets: a README with no make command is an error")
        with self.assertRaises(readme_targets.CheckError):
            readme_targets.readme_targets("# title\n\nNo commands here.\n")

    def test_loop_variable_takes_its_list(self):
        print("readme_targets: a configuration in a shell variable comes from its for loop")
        dry_run = ('status=0; for config in signoff/b.toml signoff/a.toml; do \\\n'
                   '    echo "== signoff run $config"; signoff run $config -j 8 || status=1; done\n')
        self.assertEqual(readme_targets.simulated_configs(dry_run), ["signoff/b.toml", "signoff/a.toml"])

    def test_only_commands_count(self):
        print("readme_targets: signoff named in an argument or message is no call")
        dry_run = ('signoff sim signoff/top.toml path_915 --out build/path\n'
                   'python3 tools/datasheet.py --run "the last signoff run in build/signoff/top"\n'
                   "xargs sh -c 'signoff sim signoff/cell.toml prescaler_1g --corner $0'\n")
        self.assertEqual(readme_targets.simulated_configs(dry_run), ["signoff/top.toml", "signoff/cell.toml"])

    def test_unset_variable_fails(self):
        print("readme_targets: a configuration variable that no loop sets is an error")
        with self.assertRaises(readme_targets.CheckError):
            readme_targets.simulated_configs("signoff run $config -j 8\n")

    def test_built_outputs(self):
        print("readme_targets: files written by the layout rule")
        dry_run = "klayout -zz -rd output=build/gds/b.gds -r layout/b.py\nklayout -zz -rd gds=build/gds/a.gds -r png.py\n"
        self.assertEqual(readme_targets.built_outputs(dry_run), {"build/gds/b.gds"})


class CaseTest(unittest.TestCase):
    def test_layouts_through_includes_without_the_kit(self):
        print("readme_targets: layouts of a configuration and its includes, kit layouts left out")
        self.assertEqual(readme_targets.config_layouts(CASE, "signoff/top.toml"), ["build/gds/cell.gds"])

    def test_undrawn_target_is_found(self):
        print("readme_targets: the undrawn target fails and the drawn ones pass")
        self.assertEqual(readme_targets.unbuilt_layouts(CASE, "undrawn"), [("signoff/top.toml", "build/gds/cell.gds")])
        self.assertEqual(readme_targets.unbuilt_layouts(CASE, "drawn"), [])
        self.assertEqual(readme_targets.unbuilt_layouts(CASE, "both"), [])
        self.assertEqual(readme_targets.check(CASE), 1)

    def test_unknown_target_fails(self):
        print("readme_targets: a target that make does not know is an error")
        with self.assertRaises(readme_targets.CheckError):
            readme_targets.unbuilt_layouts(CASE, "nosuchtarget")

    def test_missing_or_garbled_configuration_fails(self):
        print("readme_targets: a missing or garbled configuration is an error")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(CASE, folder, dirs_exist_ok=True)
            (Path(folder) / "signoff" / "cell.toml").write_text("[[cell]\nlayout = \n")
            with self.assertRaises(readme_targets.CheckError):
                readme_targets.config_layouts(folder, "signoff/top.toml")
            (Path(folder) / "signoff" / "cell.toml").unlink()
            with self.assertRaises(readme_targets.CheckError):
                readme_targets.check(folder)

    def test_missing_readme_fails(self):
        print("readme_targets: no README is an error")
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(readme_targets.main(["readme_targets.py", folder]), 2)


class ProjectTest(unittest.TestCase):
    def test_every_readme_target_builds_what_it_simulates(self):
        print("readme_targets: every make target of this README draws the cells that it simulates")
        self.assertEqual(readme_targets.check(ROOT), 0)


if __name__ == "__main__":
    unittest.main()
