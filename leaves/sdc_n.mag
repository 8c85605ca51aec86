magic
tech sky130A
magscale 1 2
timestamp 1765843200
<< mvndiff >>
rect 0 60 56 72
rect 0 72 11 198
rect 45 72 56 198
rect 0 198 56 210
<< mvndc >>
rect 11 72 45 198
<< locali >>
rect 11 56 45 72
rect 11 198 45 214
<< end >>
