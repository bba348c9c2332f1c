"""Kit rule values used by the layout generator and finish.py."""

# Kit rule values in nm (nm2 for areas), keyed by the kit's rule names.
# tests/test_tech.py compares each entry with the kit's rule-value file.
RULES = {
    "Act.a": 150,      # Activ width
    "Act.b": 210,      # Activ space
    "Gat.a": 130,      # GatPoly width
    "Gat.b": 180,      # GatPoly space
    "Gat.c": 180,      # GatPoly extension over Activ
    "Gat.d": 70,       # GatPoly space to Activ
    "Cnt.a": 160,      # Cont size
    "Cnt.b": 180,      # Cont space
    "Cnt.c": 70,       # Activ enclosure of Cont
    "Cnt.d": 70,       # GatPoly enclosure of Cont
    "Cnt.e": 140,      # Cont on GatPoly space to Activ
    "Cnt.f": 110,      # Cont on Activ space to GatPoly
    "M1.a": 160,       # Metal1 width
    "M1.b": 180,       # Metal1 space
    "M1.c": 0,         # Metal1 enclosure of Cont
    "M1.c1": 50,       # Metal1 endcap enclosure of Cont
    "M1.d": 90000,     # Metal1 area
    "V1.a": 190,       # Via1 size
    "V1.b": 220,       # Via1 space
    "V1.c": 10,        # Metal1 enclosure of Via1
    "V1.c1": 50,       # Metal1 endcap enclosure of Via1
    "M2.c1": 50,       # Metal2 endcap enclosure of Via1, in the extra rules only
    "Mn.a": 200,       # Metal2 width
    "Mn.b": 210,       # Metal2 space
    "Mn.c": 5,         # Metal2 enclosure of Via1
    "Mn.d": 144000,    # Metal2 area
    "NW.b": 620,       # NWell space
    "NW.c": 310,       # NWell enclosure of P+Activ
    "NW.d": 310,       # NWell space to N+Activ
    "pSD.c": 180,      # pSD enclosure of P+Activ in NWell
}
