# Magic's extraction of the routed block from the flow's final GDS, for LVS
# A Tcl error would leave Magic with exit status 0, so every step is caught.
if {[catch {
    gds read $::env(LVS_GDS)
    if {[lsearch [cellname list allcells] $::env(LVS_TOP)] < 0} {
        error "no cell $::env(LVS_TOP) in $::env(LVS_GDS)"
    }
    load $::env(LVS_TOP)
    select top cell

    # connectivity and devices only, one .ext file a cell in the working folder
    extract no all
    extract do local
    extract all

    ext2spice lvs
    ext2spice -o $::env(LVS_LAYOUT)
} message]} {
    puts stderr "extraction failed: $message"
    exit 1
}
exit 0
