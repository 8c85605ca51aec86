magic
tech sky130A
magscale 1 2
timestamp 1765843200
<< mvndiff >>
rect 0 60 56 210
<< end >>
