# SKY130 GDS layers

# Drawing layers, as (layer, datatype) in the kit's GDS map
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
HVNTM = (125, 20)
URPM = (79, 20)
POLYRES = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# Pin shapes and label texts of the routing layers
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Routing layers from the bottom, with the cut layer that lands on each from below
METALS = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}
CUTS = {"met1": MCON, "met2": VIA1, "met3": VIA2, "met4": VIA3}
STACK = ["li", "met1", "met2", "met3", "met4"]

NAMES = {
    NWELL: "nwell", DIFF: "diff", TAP: "tap", POLY: "poly", LICON: "licon", NPC: "npc",
    NSDM: "nsdm", PSDM: "psdm", HVI: "hvi", HVNTM: "hvntm", LI: "li", MCON: "mcon",
    MET1: "met1", VIA1: "via1", MET2: "met2", VIA2: "via2", MET3: "met3", VIA3: "via3", MET4: "met4",
    URPM: "urpm", POLYRES: "poly resistor", CAPM: "capm",
}
