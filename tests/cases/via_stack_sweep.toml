# ------------------------------------------------------------------------------
# via_stack_sweep.toml : li1 to met3 via stacks for the XOR
# ------------------------------------------------------------------------------

kind = "vias"

via = [
    { top = "met1", columns = 1, rows = 1 },
    { top = "met1", columns = 2, rows = 2 },
    { top = "met1", columns = 3, rows = 1 },
    { top = "met2", columns = 1, rows = 1 },
    { top = "met2", columns = 2, rows = 2 },
    { top = "met2", columns = 3, rows = 1 },
    { top = "met3", columns = 1, rows = 1 },
    { top = "met3", columns = 2, rows = 2 },
    { top = "met3", columns = 3, rows = 1 },
]
