magic
tech sky130A
magscale 1 2
timestamp 1798174726
<< checkpaint >>
rect -630 -630 756 830
use gr_ptap  gr_ptap_0
timestamp 1798174726
transform 1 0 13 0 1 0
box -13 0 113 200
<< end >>
