# Well taps for kontakt_ring: kontakt_sc__tap_1 only (TAP_CELL_NAME), every KONTAKT_TAP_DISTANCE um
# (kontaktlint.tech.tap_distance_um, from the kit latch-up rule Magic LU.2/LU.3: 15 um).
tapcell \
  -distance $::env(KONTAKT_TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME)
