magic
tech sky130A
magscale 1 2
timestamp 1765843200
<< mvpdiff >>
rect 0 346 56 358
rect 0 358 11 634
rect 45 358 56 634
rect 0 634 56 646
<< mvpdc >>
rect 11 358 45 634
<< locali >>
rect 11 342 45 358
rect 11 634 45 650
<< end >>
