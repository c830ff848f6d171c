# Well taps: our tap cell only (TAP_CELL_NAME, the registry's cells.of_kind("tap")), every KONTAKT_TAP_DISTANCE um
# (kontaktlint.tech.tap_distance_um, from the kit latch-up rule Magic LU.2/LU.3: 15 um).
tapcell \
  -distance $::env(KONTAKT_TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME)
