# case cell
