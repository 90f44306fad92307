# readme_targets case

Two commands: `make drawn` draws the cell before it simulates it, and `make undrawn` does not.
`make both` runs every configuration in a loop.
