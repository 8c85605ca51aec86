magic
tech sky130A
magscale 1 2
timestamp 1765843200
<< mvpsd >>
rect 44 60 148 72
rect 44 72 79 166
rect 113 72 148 166
rect 44 166 148 178
<< mvpsc >>
rect 79 72 113 166
<< mvnsd >>
rect 66 382 126 406
rect 66 406 79 696
rect 113 406 126 696
rect 66 696 126 720
<< mvnsc >>
rect 79 406 113 696
<< locali >>
rect 79 22 113 72
rect 79 166 113 182
rect 79 390 113 406
rect 79 696 113 792
<< end >>
