magic
tech sky130A
magscale 1 2
timestamp 1765843200
<< mvpdiff >>
rect 0 346 56 646
<< end >>
