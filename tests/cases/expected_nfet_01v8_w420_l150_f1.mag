magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -29 0 28 25
rect -29 25 -17 59
rect -29 59 28 84
rect 17 25 28 59
rect 58 0 115 25
rect 58 25 69 59
rect 58 59 115 84
rect 103 25 115 59
<< nmos >>
rect 28 0 58 84
<< ndiffc >>
rect -17 25 17 59
rect 69 25 103 59
<< poly >>
rect 28 -26 58 0
rect 28 84 58 110
<< locali >>
rect -17 9 17 25
rect -17 59 17 75
rect 69 9 103 25
rect 69 59 103 75
<< properties >>
string MASKHINTS_NSDM -54 -25 140 109
<< end >>
