# ------------------------------------------------------------------------------
# mos_sweep.toml : MOS PCell points for the GDS against .mag XOR
# ------------------------------------------------------------------------------
# Every device takes fingers 1, 2, 3 and 8, W 0.42, 1.0 and 2.0 um, L 0.15,
# 0.25 and 0.5 um, each contact count from 1 to the most that fit (1, 3 and
# 6 for the three widths), and dummy poly on and off.

kind = "mos"

mos = [
    { device = "nfet_01v8",     w = 0.42, l = 0.15, fingers = 1, contacts = 1, dummy = false },
    { device = "nfet_01v8",     w = 0.42, l = 0.25, fingers = 2, contacts = 1, dummy = true  },
    { device = "nfet_01v8",     w = 0.42, l = 0.50, fingers = 8, contacts = 1, dummy = true  },
    { device = "nfet_01v8",     w = 1.00, l = 0.25, fingers = 2, contacts = 1, dummy = false },
    { device = "nfet_01v8",     w = 1.00, l = 0.15, fingers = 3, contacts = 2, dummy = true  },
    { device = "nfet_01v8",     w = 1.00, l = 0.50, fingers = 1, contacts = 3, dummy = false },
    { device = "nfet_01v8",     w = 1.00, l = 0.25, fingers = 8, contacts = 3, dummy = true  },
    { device = "nfet_01v8",     w = 2.00, l = 0.15, fingers = 1, contacts = 1, dummy = true  },
    { device = "nfet_01v8",     w = 2.00, l = 0.25, fingers = 2, contacts = 2, dummy = false },
    { device = "nfet_01v8",     w = 2.00, l = 0.50, fingers = 3, contacts = 3, dummy = true  },
    { device = "nfet_01v8",     w = 2.00, l = 0.15, fingers = 8, contacts = 4, dummy = false },
    { device = "nfet_01v8",     w = 2.00, l = 0.50, fingers = 2, contacts = 5, dummy = true  },
    { device = "nfet_01v8",     w = 2.00, l = 0.25, fingers = 3, contacts = 6, dummy = false },
    { device = "nfet_01v8",     w = 2.00, l = 0.15, fingers = 8, contacts = 6, dummy = true  },

    { device = "pfet_01v8",     w = 0.42, l = 0.15, fingers = 1, contacts = 1, dummy = false },
    { device = "pfet_01v8",     w = 0.42, l = 0.25, fingers = 2, contacts = 1, dummy = true  },
    { device = "pfet_01v8",     w = 0.42, l = 0.50, fingers = 8, contacts = 1, dummy = true  },
    { device = "pfet_01v8",     w = 1.00, l = 0.25, fingers = 2, contacts = 1, dummy = false },
    { device = "pfet_01v8",     w = 1.00, l = 0.15, fingers = 3, contacts = 2, dummy = true  },
    { device = "pfet_01v8",     w = 1.00, l = 0.50, fingers = 1, contacts = 3, dummy = false },
    { device = "pfet_01v8",     w = 1.00, l = 0.25, fingers = 8, contacts = 3, dummy = true  },
    { device = "pfet_01v8",     w = 2.00, l = 0.15, fingers = 1, contacts = 1, dummy = true  },
    { device = "pfet_01v8",     w = 2.00, l = 0.25, fingers = 2, contacts = 2, dummy = false },
    { device = "pfet_01v8",     w = 2.00, l = 0.50, fingers = 3, contacts = 3, dummy = true  },
    { device = "pfet_01v8",     w = 2.00, l = 0.15, fingers = 8, contacts = 4, dummy = false },
    { device = "pfet_01v8",     w = 2.00, l = 0.50, fingers = 2, contacts = 5, dummy = true  },
    { device = "pfet_01v8",     w = 2.00, l = 0.25, fingers = 3, contacts = 6, dummy = false },
    { device = "pfet_01v8",     w = 2.00, l = 0.15, fingers = 8, contacts = 6, dummy = true  },

    { device = "pfet_01v8_hvt", w = 0.42, l = 0.15, fingers = 1, contacts = 1, dummy = false },
    { device = "pfet_01v8_hvt", w = 0.42, l = 0.25, fingers = 2, contacts = 1, dummy = true  },
    { device = "pfet_01v8_hvt", w = 0.42, l = 0.50, fingers = 8, contacts = 1, dummy = true  },
    { device = "pfet_01v8_hvt", w = 1.00, l = 0.25, fingers = 2, contacts = 1, dummy = false },
    { device = "pfet_01v8_hvt", w = 1.00, l = 0.15, fingers = 3, contacts = 2, dummy = true  },
    { device = "pfet_01v8_hvt", w = 1.00, l = 0.50, fingers = 1, contacts = 3, dummy = false },
    { device = "pfet_01v8_hvt", w = 1.00, l = 0.25, fingers = 8, contacts = 3, dummy = true  },
    { device = "pfet_01v8_hvt", w = 2.00, l = 0.15, fingers = 1, contacts = 1, dummy = true  },
    { device = "pfet_01v8_hvt", w = 2.00, l = 0.25, fingers = 2, contacts = 2, dummy = false },
    { device = "pfet_01v8_hvt", w = 2.00, l = 0.50, fingers = 3, contacts = 3, dummy = true  },
    { device = "pfet_01v8_hvt", w = 2.00, l = 0.15, fingers = 8, contacts = 4, dummy = false },
    { device = "pfet_01v8_hvt", w = 2.00, l = 0.50, fingers = 2, contacts = 5, dummy = true  },
    { device = "pfet_01v8_hvt", w = 2.00, l = 0.25, fingers = 3, contacts = 6, dummy = false },
    { device = "pfet_01v8_hvt", w = 2.00, l = 0.15, fingers = 8, contacts = 6, dummy = true  },
]
