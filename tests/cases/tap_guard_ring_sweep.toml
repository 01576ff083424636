# ------------------------------------------------------------------------------
# tap_guard_ring_sweep.toml : taps and guard rings for the XOR
# ------------------------------------------------------------------------------
# The 0.27 um square opening is the smallest that difftap.3 allows.

kind = "rings"

ring = [
    { kind = "substrate", width = 0.27, height = 0.27 },
    { kind = "substrate", width = 0.50, height = 1.00 },
    { kind = "substrate", width = 1.20, height = 0.60 },
    { kind = "substrate", width = 2.00, height = 2.00 },
    { kind = "substrate", width = 3.00, height = 1.50 },
    { kind = "well",      width = 0.27, height = 0.27 },
    { kind = "well",      width = 0.50, height = 1.00 },
    { kind = "well",      width = 1.20, height = 0.60 },
    { kind = "well",      width = 2.00, height = 2.00 },
    { kind = "well",      width = 3.00, height = 1.50 },
]

tap = [
    { kind = "substrate", contacts = 1 },
    { kind = "substrate", contacts = 2 },
    { kind = "substrate", contacts = 4 },
    { kind = "well",      contacts = 1 },
    { kind = "well",      contacts = 3 },
]
