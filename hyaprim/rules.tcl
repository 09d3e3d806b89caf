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
