# SKY130 rule values that hyaprim drawing uses, in microns, each with the kit's rule name.
# Magic draws a via type at the via's size plus its metal surround (via.1a + 2 * via.4a), so
# the via sizes below are Magic's drawn sizes. A primitive takes every value from here.

namespace eval hyaprim::rules {
    variable table [dict create]
    proc def {name value rule about} {
        variable table
        dict set table $name [dict create value $value rule $rule about $about]
    }

    # Manufacturing grid.
    def grid              0.005 x.1      "manufacturing grid"

    # Diffusion and gates of the 5 V devices (g5v0d10v5).
    def mvdiff_w          0.29  diff/tap.14 "MV diffusion width"
    def mvfet_w_min       0.42  diff/tap.2  "transistor width"
    def mvfet_l_min       0.50  poly.1a     "g5v0d10v5 channel length (model bins start at 0.5 um)"
    def gate_ext          0.13  poly.8      "poly extension beyond the gate"
    def diff_ext          0.25  poly.7      "diffusion extension beyond the gate"
    def cont_to_gate      0.06  licon.11    "diffusion contact to gate (the kit generator's 0.145 um centre)"
    def mvtap_to_ndiff    0.37  diff/tap.15b "MV N diffusion to MV P tap"
    def mvtap_to_pdiff    0.37  diff/tap.15b "MV P diffusion to MV N tap"
    def nwell_over_mvpdiff 0.33 diff/tap.17 "n-well overlap of MV P diffusion"
    def nwell_over_mvntap 0.33  diff/tap.19 "n-well overlap of MV N tap"
    def nwell_w           0.84  nwell.1     "n-well width"

    # Contacts (licon) and local interconnect.
    def licon             0.17  licon.1     "contact size"
    def licon_space       0.19  licon.2     "contact spacing (0.17 um), held at mcon.2 so mcon stacks on it"
    def diff_over_licon   0.06  licon.5c    "diffusion overlap of contact, one direction (0.04 all round, licon.5a)"
    def tap_over_licon    0.12  licon.7     "tap overlap of contact, one direction"
    def poly_over_licon   0.08  licon.8     "poly overlap of poly contact"
    def pc_to_diff        0.30  licon.14    "poly contact to diffusion (0.19 um; 0.235 um to P diffusion, licon.9)"
    def li_w              0.17  li.1        "local interconnect width"
    def li_space          0.17  li.3        "local interconnect spacing"
    def li_over_licon     0.08  li.5        "li overlap of contact, one direction"
    def li_area           0.0561 li.6       "li minimum area"

    # mcon, metal1, via1, metal2.
    def mcon              0.17  ct.1        "mcon size"
    def mcon_space        0.19  ct.2        "mcon spacing"
    def m1_over_mcon      0.03  m1.4        "metal1 overlap of mcon"
    def m1_over_mcon_dir  0.06  m1.5        "metal1 overlap of mcon, one direction"
    def m1_w              0.14  m1.1        "metal1 width"
    def m1_space          0.14  m1.2        "metal1 spacing"
    def m1_area           0.083 m1.6        "metal1 minimum area"
    def via1              0.26  via.1a      "via1 as Magic draws it: 0.15 um cut + 2 x 0.055 um (via.4a)"
    def via1_space        0.06  via.2       "via1 spacing as Magic draws it (0.17 um cut spacing)"
    def m1_over_via1_dir  0.03  via.5a      "metal1 overlap of via1 beyond Magic's drawn via, one direction"
    def m2_over_via1_dir  0.03  m2.5        "metal2 overlap of via1 beyond Magic's drawn via, one direction"
    def m2_w              0.14  m2.1        "metal2 width"
    def m2_space          0.14  m2.2        "metal2 spacing"

    # Pitches that hyaprim chooses, each wider than the rules above demand.
    def stub_w            0.26  via.1a      "metal1 stub width: a via1 fits without a pad"
    def track_w           0.32  m2.5        "metal2 track height: via1 plus 0.03 um each side"
    def track_pitch       0.60  m2.2        "metal2 track pitch (0.28 um gap)"
    def col_pitch         0.60  m1.2        "metal1 column pitch at a row end (0.34 um gap)"
    def row_to_track      0.40  m1.2        "diffusion edge to the first source/drain track"
    def gate_to_track     0.40  m1.2        "poly contact top to the first gate track"
    def track_to_tap      0.50  diff/tap.15b "last gate track to the body tap strip's diffusion"
    def tap_h             0.41  licon.7     "tap strip height: contact + 2 x 0.12 um"
    def end_col_gap       0.50  m1.2        "row end diffusion to the first joining column"
}

# Value of a rule by name; an unknown name is an error, never a default.
proc hyaprim::rule {name} {
    set t $hyaprim::rules::table
    if {![dict exists $t $name]} {
        error "hyaprim::rule: no rule named '$name'"
    }
    return [dict get $t $name value]
}

# Guard rings.
namespace eval hyaprim::rules {
    def ring_w            0.41  licon.7     "guard-ring tap width: contact + 2 x 0.12 um"
    def ring_pitch        0.36  licon.2     "guard-ring contact pitch: 0.17 um contact + 0.19 um (ct.2, so mcon stacks)"
    def ring_m1_w         0.29  m1.5        "guard-ring metal1 width: mcon + 2 x 0.06 um"
    def ring_gap          0.40  diff/tap.15b "a device primitive's outline to its guard ring's inner edge"
}

# Upper metals and their vias (route.tcl), as Magic draws them: a via type is its cut plus the
# via's own surround, so the sizes below are Magic's drawn sizes.
namespace eval hyaprim::rules {
    def via2              0.28  via2.1a     "via2 as Magic draws it: 0.2 um cut + 2 x 0.04 um (via2.4)"
    def via2_space        0.12  via2.2      "via2 spacing as Magic draws it (0.2 um cut spacing)"
    def m2_over_via2_dir  0.045 via2.4a     "metal2 overlap of via2 beyond Magic's drawn via, one direction"
    def m3_over_via2      0.025 met3.4      "metal3 overlap of via2 beyond Magic's drawn via"
    def m2_area           0.0676 met2.6     "metal2 minimum area (um^2)"
    def m3_w              0.30  met3.1      "metal3 width"
    def m3_space          0.30  met3.2      "metal3 spacing"
    def m3_wide_space     0.40  met3.3d     "metal3 wider than 3 um to unrelated metal3"
    def m3_area           0.24  met3.6      "metal3 minimum area (um^2)"
    def via3              0.32  via3.1      "via3 as Magic draws it: 0.2 um cut + 2 x 0.06 um (via3.4)"
    def via3_space        0.08  via3.2      "via3 spacing as Magic draws it (0.2 um cut spacing)"
    def m3_over_via3_dir  0.03  via3.5      "metal3 overlap of via3 beyond Magic's drawn via, one direction"
    def m4_over_via3      0.005 met4.3      "metal4 overlap of via3 beyond Magic's drawn via"
    def m4_w              0.30  met4.1      "metal4 width"
    def m4_space          0.30  met4.2      "metal4 spacing"
    def m4_wide_space     0.40  met4.5b     "metal4 wider than 3 um to unrelated metal4"
    def m4_area           0.24  met4.4a     "metal4 minimum area (um^2)"
}

# MiM capacitor sky130_fd_pr__cap_mim_m3_1: capm (Magic mimcap) over a metal3 bottom plate,
# the top plate reached by the MiM contact (Magic mimcc, a via3) from metal4.
namespace eval hyaprim::rules {
    def mim_w_min         2.0   capm.1      "unit side: the model's smallest (capm.1 allows 1 um)"
    def mim_w_max         30.0  capm.12     "unit side: the model's largest, the rule's largest area"
    def mim_gap           2.00  capm.2b     "unit to unit (capm.2a 0.84 um): the bottom plate is slotted between columns, and each unit's plate (capm + 0.14 um) keeps 1.2 um to the next"
    def mim_cc_inset      0.20  capm.4      "capm edge to the MiM contact (0.14 um), as the kit generator draws it"
    def m4_over_mimcc     0.005 met4.3      "metal4 overlap of the MiM contact"
    def mim_cc_patch      1.00  via3.1      "side of the square MiM contact patch at a unit's strap end (0.32 um least): little metal4 over the bottom plate"
    def m3_over_capm      0.20  capm.3      "bottom-plate metal3 beyond capm (0.14 um)"
    def capm_to_via3      0.30  capm.5      "capm to a via3 outside it (0.14 um cut spacing, 0.08 um to Magic's via)"
    def capm_to_m3        1.34  capm.11     "capm to unrelated metal3: a neighbour of the array keeps this clear"
    def mim_strap_w       0.40  met4.1      "metal4 top-plate strap width"
    def mim_bus_gap       0.60  met4.5b     "bottom-plate metal3 edge to the top-plate bus, both wide"
}

# Poly resistors.
namespace eval hyaprim::rules {
    def res_widths        {0.35 0.69 1.41 2.85 5.73} poly.1a "p+ poly resistor widths the kit models (res_high_po_0p35 to _5p73); 0.35 um is the least"
    def res_l_min         0.51  poly.1a     "least model length of a segment: a 0.35 um drawn body (poly.1a width) + 0.16 um"
    def res_l_max         100.0 model       "most model length of a segment that hyaprim draws"
    def res_l_delta       0.16  extract     "model l less drawn body length: Magic extracts res_high_po as l = drawn + 0.16 um"
    def res_head_l        2.16  licon.1c    "xpc head beyond the body: 2.0 um contact slot + 2 x 0.08 um (licon.1c + li.5)"
    def res_space         0.48  poly.9      "poly resistor to poly: segment to segment, dummies included"
    def res_to_diff       0.48  poly.9      "poly resistor to diffusion: segment outline to the guard ring's inner edge"
}
