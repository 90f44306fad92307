# Case for tests/test_readme_targets.py: undrawn simulates a drawn cell without drawing it

CONFIGS := signoff/top.toml signoff/cell.toml

build/gds/%.gds: layout/%.py
	klayout -zz -rd output=$@ -r $<

drawn: build/gds/cell.gds
	signoff sim signoff/top.toml main --corner typ

undrawn:
	signoff sim signoff/top.toml main --corner typ

both: build/gds/cell.gds
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done
