magic
tech sky130A
magscale 1 2
timestamp 1765843200
<< poly >>
rect 0 34 100 60
rect 0 210 100 346
rect 0 646 100 672
<< mvnfet >>
rect 0 60 100 210
<< mvpfet >>
rect 0 346 100 646
<< end >>
