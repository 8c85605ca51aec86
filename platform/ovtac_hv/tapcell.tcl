# Taps: tap_1 in every row, at most tap_max apart (template); tap_1 also ends every row.
# tapcell -distance is half the in-row pitch (alternate rows are offset by it).
tapcell -distance [expr {[tpl tap_max] / 2.0}] \
    -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(ENDCAP_CELL_NAME)
