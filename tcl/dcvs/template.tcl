# ----------------------------------------------------------------------------
# template.tcl  row template of the dcvs site
# ----------------------------------------------------------------------------

namespace eval dcvs {

    # row and site
    variable row_height   3.33
    variable site_width   0.48
    variable site_name    dcvs

    # rails, li1 and met1, centred on the cell edges
    variable rail_width   0.48
    variable rail_pitch   0.48
    variable rail_offset  0.24

    # wells and implants
    # Ynw sits on the 0.01 um grid, so that the mask hints survive a .mag save.
    variable ynw          1.66
    variable nwell_over   0.19

    # li1 pin tracks
    variable pin_pitch    0.48
    variable pin_offset   0.24

    # device rows of the default grid (Py = 0.37)
    #   row 2  diffusion cuts of the nfets
    #   row 4  gate contacts
    #   row 7  diffusion cuts of the pfets
    #   rows 2, 3, 6, 7  internal met1; rows 4 and 5 stay open over input pins
    variable row_plan {
        0.37 {ncut 2 pad 4 pcut 7 channel 1.90}
    }

    # device limits set by the rules around the rows
    #   ndiff top: 0.19 from the gate contact row (licon.14)
    #   ndiff bottom: poly end 0.13 below it stays 0.105 above the bottom edge (poly.2 to the flipped row)
    #   pdiff bottom: 0.235 from the gate contact (licon.9 + psd.5a), 0.18 inside nwell
    #   pdiff top: poly end 0.13 above it stays 0.105 below the top edge (poly.2 to the flipped row)
    variable ndiff_top_max     1.205
    variable ndiff_bottom_min  0.235
    variable pdiff_bottom_min  1.84
    variable pdiff_top_max     3.095

    # device basics
    variable gate_length  0.15
    variable gate_length_max 0.19
    variable poly_end     0.13
    variable diff_past_gate 0.25
    variable poly_diff_space 0.075
    variable nfet_wmin    0.36
    variable pfet_wmin    0.42
    variable nfet_model   sky130_fd_pr__nfet_01v8
    variable pfet_model   sky130_fd_pr__pfet_01v8

    # cut and enclosure sizes from the sky130A rules
    variable cut          0.17
    variable licon_diff   0.04
    variable licon_diff_end 0.06
    variable licon_gate   0.055
    variable licon_poly   0.05
    variable licon_poly_end 0.08
    variable li_end       0.08
    variable mcon_m1      0.03
    variable mcon_m1_end  0.06
    variable li_width     0.17
    variable m1_width     0.14
    variable tap_limit_um 15.0
}
