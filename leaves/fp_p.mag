magic
tech sky130A
magscale 1 2
timestamp 1765843200
<< poly >>
rect 0 244 100 346
rect 0 646 100 672
<< mvpfet >>
rect 0 346 100 646
<< end >>
