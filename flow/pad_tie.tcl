# The tie cell (sky130_fd_sc_hd__conb_1, the reset synchroniser's constant 1) beside some
# cells breaks the kit's npc.2 spacing: one site of padding on each side, set before each
# legalisation (the flow's PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL and
# PRE_REPAIR_TIMING_POST_PLACE_TCL; the padding lives in the session only).
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
