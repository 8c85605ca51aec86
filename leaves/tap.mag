magic
tech sky130A
magscale 1 2
timestamp 1765843200
<< mvpsd >>
rect 44 101 148 113
rect 44 113 79 167
rect 113 113 148 167
rect 44 167 148 179
<< mvpsc >>
rect 79 113 113 167
<< mvnsd >>
rect 66 382 126 406
rect 66 406 79 680
rect 113 406 126 680
rect 66 680 126 713
<< mvnsc >>
rect 79 406 113 680
<< locali >>
rect 79 22 113 113
rect 79 167 113 183
rect 79 390 113 406
rect 79 680 113 792
<< end >>
