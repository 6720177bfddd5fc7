# SETTINGS
set gds_file {@GDS@}
set cells {@CELLS@}
set styles {@STYLES@}

# EXTRACTION
proc extract_cell {cell style} {
    puts stderr "basefetnet: extracting $cell $style"
    load $cell
    select top cell
    extract path .
    extract all
    if {$style eq "rc"} {
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
    }
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    if {$style eq "rc"} {
        ext2spice extresist on
    } else {
        ext2spice extresist off
    }
    ext2spice -o $cell.$style.spice
}

# RUN
# Magic ends a script that raises an error with exit status 0, and loading a cell that
# is not in the GDS makes an empty one. The cells are looked up first and every step
# runs under catch, so that a failure leaves with exit status 3.
if {[catch {
    drc off
    gds drccheck off
    gds read $gds_file
    set present [cellname list allcells]
    foreach cell $cells {
        if {[lsearch -exact $present $cell] < 0} {
            error "cell $cell is not in $gds_file"
        }
    }
    foreach cell $cells {
        foreach style $styles {
            extract_cell $cell $style
        }
    }
} message]} {
    puts stderr "basefetnet: $message"
    exit 3
}
quit -noprompt
