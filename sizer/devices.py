"""Kit limits"""

KIT = "ihp-sg13g2"
NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"

MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13
GRID_UM = 0.005
