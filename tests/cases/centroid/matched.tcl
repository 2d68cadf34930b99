# Matched sets of the planted layouts (drawn by draw.tcl and draw_marked.tcl,
# patched by move.tcl, flip.tcl and mark.tcl)

foreach cell {
    centroid_clean
    centroid_right_a_20 centroid_right_a_15 centroid_right_b_20
    centroid_up_a_20 centroid_up_a_15 centroid_up_b_20
    centroid_flip_a centroid_flip_b
    centroid_missing centroid_garbled centroid_cut
} {
    matched $cell DA DB
}

foreach cell {
    centroid_marked
    centroid_marked_right_a_20 centroid_marked_right_a_15 centroid_marked_right_b_20 centroid_marked_flip_a
    centroid_marked_core_up_a_20 centroid_marked_core_up_b_20 centroid_marked_core_flip_a
    centroid_marked_unmarked centroid_marked_garbled centroid_marked_absent centroid_marked_wrong_source
    centroid_marked_extra centroid_marked_nomag centroid_marked_cutmag
} {
    marked $cell units cascodes core
}
