Offset storage in the flip-around MDAC, study deck of ideal elements, not a signed-off block

* CAPACITORS AND OTA MODEL
.param vcm=1.5 cs=0.5p cf=0.5p cp=0.24p cl=0.58p
.param again=1e4 rout=10meg

.model swi sw vt=1.5 vh=0.1 ron=10 roff=1e12

* The OTA is a VCVS pair with a series output resistance, so its output node is
* the high-impedance node of a single-stage amplifier and the phi1 output short
* holds it near VCM instead of fighting two ideal sources.
.subckt ota inp inn outp outn vcm vos
eos inp_os inp vos 0 1
eop xp vcm inp_os inn {again/2}
eon xn vcm inp_os inn {-again/2}
rop xp outp {rout}
ron xn outn {rout}
.ends

* PHI1 WITH TOP PLATES ON VCM AND OUTPUTS SHORTED
.subckt mdac_plain vinp vinn outp outn vcm vos phi1 phi1e phi2
ssp vinp bsp phi1 0 swi
sfp vinp bfp phi1 0 swi
ssn vinn bsn phi1 0 swi
sfn vinn bfn phi1 0 swi
stp sump vcm phi1e 0 swi
stn sumn vcm phi1e 0 swi
sshort outp outn phi1 0 swi

sdp bsp vcm phi2 0 swi
sdn bsn vcm phi2 0 swi
sflipp bfp outp phi2 0 swi
sflipn bfn outn phi2 0 swi

csp sump bsp {cs}
cfp sump bfp {cf}
csn sumn bsn {cs}
cfn sumn bfn {cf}
cpp sump 0 {cp}
cpn sumn 0 {cp}

xota sumn sump outp outn vcm vos ota
clp outp vcm {cl}
cln outn vcm {cl}
.ends

* PHI1 WITH THE OTA IN UNITY GAIN
* Each output is tied to the summing node of its own side, which is the OTA
* input of opposite sign, so the loop is negative and Cs, Cf and Cp hold Vos.
.subckt mdac_stored vinp vinn outp outn vcm vos phi1 phi1e phi2
ssp vinp bsp phi1 0 swi
sfp vinp bfp phi1 0 swi
ssn vinn bsn phi1 0 swi
sfn vinn bfn phi1 0 swi
sup sump outp phi1e 0 swi
sun sumn outn phi1e 0 swi

sdp bsp vcm phi2 0 swi
sdn bsn vcm phi2 0 swi
sflipp bfp outp phi2 0 swi
sflipn bfn outn phi2 0 swi

csp sump bsp {cs}
cfp sump bfp {cf}
csn sumn bsn {cs}
cfn sumn bfn {cf}
cpp sump 0 {cp}
cpn sumn 0 {cp}

xota sumn sump outp outn vcm vos ota
clp outp vcm {cl}
cln outn vcm {cl}
.ends

* SOURCES
vvcm vcm 0 {vcm}
vind ind 0 dc 0
einp vinp vcm ind 0 0.5
einn vinn vcm ind 0 -0.5
vos vos 0 dc 0

vphi1 phi1 0 pulse(3 0 47n 0.5n 0.5n 52.5n 100n)
vphi1e phi1e 0 pulse(3 0 46n 0.5n 0.5n 53.5n 100n)
vphi2 phi2 0 pulse(0 3 49n 0.5n 0.5n 47.5n 100n)

xplain vinp vinn outp_plain outn_plain vcm vos phi1 phi1e phi2 mdac_plain
xstored vinp vinn outp_stored outn_stored vcm vos phi1 phi1e phi2 mdac_stored

* D = 0, READ AT 96.5 NS
.control
set num_threads=1
let lsb = 1.953m
foreach offset 0 1.5m 6m
  foreach input -0.25 -0.1 0 0.1 0.25
    alter vos dc = $offset
    alter vind dc = $input
    tran 20p 97n 0 50p
    meas tran vinp_end find v(vinp) at=96.5n
    meas tran vinn_end find v(vinn) at=96.5n
    meas tran vop_plain find v(outp_plain) at=96.5n
    meas tran von_plain find v(outn_plain) at=96.5n
    meas tran vop_stored find v(outp_stored) at=96.5n
    meas tran von_stored find v(outn_stored) at=96.5n
    let vin_diff = vinp_end - vinn_end
    let err_plain = abs(vop_plain - von_plain - 2*vin_diff)/2/lsb
    let err_stored = abs(vop_stored - von_stored - 2*vin_diff)/2/lsb
    echo "residue_lsb variant=plain vos=$offset vin=$input value=$&err_plain"
    echo "residue_lsb variant=stored vos=$offset vin=$input value=$&err_stored"
    destroy all
  end
end
.endc

.end
