magic
tech sky130A
magscale 1 2
timestamp 1798174082
<< mvpsubdiff >>
rect 0 518 600 600
rect 0 82 82 518
rect 518 82 600 518
<< mvpsubdiffcont >>
rect 0 0 82 x
<< end >>
