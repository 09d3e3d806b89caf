# The primitive cells that are signed off (signoff/prims.toml lists the same names).
# Each entry: cell name, primitive, parameters. iunit is the current of one unit that the
# cell is drawn for; benches/prim_mirror.sp feeds each diode with iunit x its units.
set hyaprim_cells {
    hp_mirror_n11  mirror {type n w 1.25 l 2 ratios {1 1} mult 2 unit_fingers 2 rows 1 iunit 5e-6}
    hp_mirror_n14  mirror {type n w 2 l 1 ratios {1 4} mult 1 unit_fingers 2 rows 1 iunit 10e-6}
    hp_mirror_p14  mirror {type p w 2 l 1 ratios {1 4} mult 1 unit_fingers 2 rows 1 iunit 10e-6}
    hp_mirror_p126 mirror {type p w 2.5 l 2 ratios {1 2 6} mult 2 unit_fingers 2 rows 2 iunit 5e-6}
}
