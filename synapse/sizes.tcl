# hp_synapse sizes

# Devices are {type w l m}, w and l in um. The mirror's area is set by its matching, the
# cascode's by its speed, and the gate drivers' length by their leakage out of IW at 125 C.
# The decoupling capacitor on IW is rows x cols MiM units of w x l um.
set hp_synapse_sizes {
    mirror   {type n w 10 l 20 m 4}
    cascode  {type n w 1 l 0.5 m 1}
    driver   {type n w 0.42 l 2 m 1}
    inv_n    {type n w 1 l 0.5 m 1}
    inv_p    {type p w 2 l 0.5 m 1}
    decap    {w 6 l 6 rows 2 cols 2}
}
