* Gate-drain and drain-bulk capacitance of one M1a unit (36u, L 0.25u) at 900 MHz, drawn as one
* device of eight fingers with the merged junction areas, and as eight single fingers of one
* finger's areas. The kit's card divides the outer fringe per width by ng, so the two differ.
* Run by make fringe, which prints the four capacitances in fF.
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 0.5
* one device of eight fingers, junction areas as layout/merge_fingers.py sums them
vd8 d8 0 0.6 ac 1
vg8 g g8 0
vb8 0 b8 0
x8 d8 g8 0 b8 sg13_lv_nmos w=36u l=0.25u ng=8 ad=6.84p as=6.84p pd=39.04u ps=39.04u
* eight single fingers, each with the areas Magic gives an inner finger
vd1 d1 0 0.6 ac 1
vg1 g g1 0
vb1 0 b1 0
x1 d1 g1 0 b1 sg13_lv_nmos w=4.5u l=0.25u ad=0.855p as=0.855p pd=4.88u ps=4.88u m=8
.control
ac lin 1 900meg 900meg
let k = -1e15/(2*pi*900e6)
let cgd_ng8 = imag(i(vg8))*k
let cdb_ng8 = imag(i(vb8))*k
let cgd_fingers = imag(i(vg1))*k
let cdb_fingers = imag(i(vb1))*k
print cgd_ng8 cdb_ng8 cgd_fingers cdb_fingers
.endc
.end
