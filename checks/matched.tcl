# Matched sets for checks/centroid.tcl. matched CELL DRAIN DRAIN ... gives one
# set by the drain net of each device, where those nets belong to the set
# alone. marked CELL SET ... names the sets that the cell carries itself, each
# in a property matched_SET of its .mag (the shared gate, and the drain and
# source of every device). A cell may hold several sets.

matched pair_pmos_follower DF DR
matched pair_nmos_sink DF DR
matched pair_nmos_follower DF DR
marked mirror_cascode units cascodes
marked bias core_nmos core_cascode cascode_bias mirror_units mirror_cascodes
