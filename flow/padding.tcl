# conb_1 next to some cells breaks npc.2 in the stream, so every
# legalisation keeps one site free on either side of it
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
