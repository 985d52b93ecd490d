# Tie cell padding

# Keep a site free on each side of conb_1, because a neighbour beside it can break npc.2
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
