"""IHP SG13G2 GDS layer map used by Juxel's generators (layer names as in the kit's sg13g2.lyp)."""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# DESIGN RULES
# um, from the kit's KLayout DRC deck (sg13g2_tech_default.json); rule name in the comment
RULES = {
    "act_w": 0.15,       # Act.a
    "act_s": 0.21,       # Act.b
    "gat_s": 0.18,       # Gat.b
    "gat_ext": 0.18,     # Gat.c  GatPoly extension over Activ
    "gat_act_s": 0.07,   # Gat.d
    "cnt": 0.16,         # Cnt.a
    "cnt_s": 0.18,       # Cnt.b
    "cnt_act_enc": 0.07, # Cnt.c
    "cnt_gat_enc": 0.07, # Cnt.d
    "cntpoly_act_s": 0.14,  # Cnt.e
    "cnt_gate_s": 0.11,  # Cnt.f
    "m1_w": 0.16,        # M1.a
    "m1_s": 0.18,        # M1.b
    "m1_end": 0.05,      # M1.c1
    "v1": 0.19,          # V1.a
    "v1_s": 0.22,        # V1.b
    "v1_m1": 0.01,       # V1.c
    "v1_m1_end": 0.05,   # V1.c1
    "m1_area": 0.09,     # M1.d (um2)
    "m2_area": 0.144,    # Mn.d (um2)
    "m2_w": 0.20,        # Mn.a
    "m2_s": 0.21,        # Mn.b
    "v2": 0.19,          # Vn.a
    "v2_s": 0.22,        # Vn.b
}
