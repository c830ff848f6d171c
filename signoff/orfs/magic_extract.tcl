# Magic LVS extraction of the routed block; the standard cells are taken from the GDS as they are
# (read-only), so each becomes a subcircuit compared against its own SPICE.
# Run with cwd = its own run folder (.ext files land there).
# env: KONTAKT_GDS_IN, KONTAKT_TOP, KONTAKT_SPICE_OUT
gds readonly true
gds read $::env(KONTAKT_GDS_IN)
set top $::env(KONTAKT_TOP)
if {[lsearch -exact [cellname list allcells] $top] < 0} {
  error "top cell $top is not in $::env(KONTAKT_GDS_IN)"
}
load $top
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(KONTAKT_SPICE_OUT)
quit -noprompt
