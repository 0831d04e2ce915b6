* {{ subcircuit }} in its phi1 configuration at {{ corner }}, sample after a sign change of the input
.lib "{{ library }}" {{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol={{ reltol }} vntol={{ vntol }} abstol={{ abstol }} chgtol={{ chgtol }}

vdd vdda 0 {{ vdd }}
vss vss 0 0
ibias vdda ibias {{ ibias }}
vcm vcm 0 {{ vcm }}
vp1 phi1 0 {{ vdd }}
vp1b phi1b 0 0
vp2 phi2 0 0
vp2b phi2b 0 {{ vdd }}
x1 vdda vss ibias vcm sump sumn outp outn phi1 phi1b phi2 phi2b {{ subcircuit }}

* IDEAL COMMON-MODE LOOPS
* Proportional and integral, unlike the plain gain of 20 in the operating-point deck. Cc couples
* CMC to the outputs, and at a gain of 20 the outputs see a negative capacitance and the run
* diverges within 10 ns. The proportional path sits below the coupling of the real CMFB, and the
* integrator holds the sensed common mode at its level.
{% for drive in loops %}
{% if drive.refreshed %}
* the switched-capacitor CMFB's own steady state through 1 Gohm, which sets the operating point and,
* against the CMFB node's capacitance, leaves its capacitors to act over the run; a 1 GH inductor
* stops the run on its first steps
ecm{{ drive.name }} cmdrive{{ drive.name }} 0 vol='{{ drive.reference }} + {{ drive.sensed }} - {{ drive.level }}'
rcm{{ drive.name }} cmdrive{{ drive.name }} {{ drive.node }} 1e9
{% else %}
bcm{{ drive.name }} 0 cmint{{ drive.name }} i='{{ cm_integral }}*({{ drive.sensed }} - {{ drive.level }})'
ccm{{ drive.name }} cmint{{ drive.name }} 0 1p
ecm{{ drive.name }} {{ drive.node }} 0 vol='{{ drive.reference }} + v(cmint{{ drive.name }}) + {{ cm_gain }}*({{ drive.sensed }} - {{ drive.level }})'
{% endif %}
{% endfor %}

* INPUT
vinp inp 0 pwl(0 {{ high }} {{ step }} {{ high }} {{ step_end }} {{ low }})
vinn inn 0 pwl(0 {{ low }} {{ step }} {{ low }} {{ step_end }} {{ high }})

* UNITY-GAIN SWITCHES
{% for gate in unity %}
{{ gate.name }}n {{ gate.left }} phi1 {{ gate.right }} vss sky130_fd_pr__nfet_g5v0d10v5 {{ gate.n }}
{{ gate.name }}p {{ gate.left }} phi1b {{ gate.right }} vdda sky130_fd_pr__pfet_g5v0d10v5 {{ gate.p }}
{% endfor %}

* ARRAYS AND WIRING
carray_p sump botp {{ array }}
carray_n sumn botn {{ array }}
cwire_p sump 0 {{ summing_wiring }}
cwire_n sumn 0 {{ summing_wiring }}
cout_p outp 0 {{ output_wiring }}
cout_n outn 0 {{ output_wiring }}

* BOTTOM-PLATE SWITCHES
{% for gate in bottom %}
{{ gate.name }}n {{ gate.left }} phi1 {{ gate.right }} vss sky130_fd_pr__nfet_g5v0d10v5 {{ gate.n }}
{{ gate.name }}p {{ gate.left }} phi1b {{ gate.right }} vdda sky130_fd_pr__pfet_g5v0d10v5 {{ gate.p }}
{% endfor %}

.control
tran {{ print_step }} {{ stop }} 0 {{ max_step }}
let half = (v(outp)-v(outn))/2
meas tran swing_high max half from={{ times.before }} to={{ times.sample }}
meas tran swing_low min half from={{ times.before }} to={{ times.sample }}
{% for node in ("sump", "sumn", "botp", "botn") %}
{% for label, time in times.items() %}
meas tran {{ node }}_{{ label }} find v({{ node }}) at={{ time }}
{% endfor %}
{% endfor %}
.endc
.end
