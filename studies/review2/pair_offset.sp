Input pair offset, Monte Carlo of 200 nfet_g5v0d10v5 pairs at 45 uA each, study deck

* setup.spice in the run folder holds the kit corner, the temperature, the
* seed and the device size (wdev, ldev, mdev), and is written by run.py.
.include setup.spice

.param vdrain=2.5 vcm=1.5 itail=90u

* ONE PAIR
* The drains are held at 2.5 V (a 3.0 V supply less the folding source) and the
* loop moves the differential gate voltage vid until the drain currents agree,
* so v(vid) is the input-referred offset of that pair.
.subckt pair vdrain vcm
vd1 d1 vdrain 0
vd2 d2 vdrain 0
xm1 d1 g1 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wdev} l={ldev} m={mdev}
xm2 d2 g2 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wdev} l={ldev} m={mdev}
itail s 0 {itail}

eg1 g1 vcm vid 0 0.5
eg2 g2 vcm vid 0 -0.5
f1 0 vid vd1 1
f2 vid 0 vd2 1
rloop vid 0 1e8
.ends

* 20 BANKS OF 10 PAIRS
* Every instance draws its own mismatch, so one operating point gives 200 samples.
.subckt bank vdrain vcm
xp0 vdrain vcm pair
xp1 vdrain vcm pair
xp2 vdrain vcm pair
xp3 vdrain vcm pair
xp4 vdrain vcm pair
xp5 vdrain vcm pair
xp6 vdrain vcm pair
xp7 vdrain vcm pair
xp8 vdrain vcm pair
xp9 vdrain vcm pair
.ends

vvdrain vdrain 0 {vdrain}
vvcm vcm 0 {vcm}

xb0 vdrain vcm bank
xb1 vdrain vcm bank
xb2 vdrain vcm bank
xb3 vdrain vcm bank
xb4 vdrain vcm bank
xb5 vdrain vcm bank
xb6 vdrain vcm bank
xb7 vdrain vcm bank
xb8 vdrain vcm bank
xb9 vdrain vcm bank
xb10 vdrain vcm bank
xb11 vdrain vcm bank
xb12 vdrain vcm bank
xb13 vdrain vcm bank
xb14 vdrain vcm bank
xb15 vdrain vcm bank
xb16 vdrain vcm bank
xb17 vdrain vcm bank
xb18 vdrain vcm bank
xb19 vdrain vcm bank

* OFFSET PER PAIR
.control
set num_threads=1
op
print v(xb0.xp0.s) i(v.xb0.xp0.vd1) i(v.xb0.xp0.vd2)
print all
.endc

.end
