{% if common_mode %}
* {{ subcircuit }} in its phi2 network at {{ corner }}: output common mode against a common-mode current into both outputs
{% else %}
* {{ subcircuit }} loop gain in its phi{{ phase }} network at {{ corner }}: a probe at the OTA input, one voltage and one current run
{% endif %}
.lib "{{ library }}" {{ process }}
.include {{ netlist }}
.temp {{ temp }}
{% macro gate(name, left, right, size, on) %}
x{{ name }}n {{ left }} {{ "vdda" if on else "vss" }} {{ right }} vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.n }}
x{{ name }}p {{ left }} {{ "vss" if on else "vdda" }} {{ right }} vdda sky130_fd_pr__pfet_g5v0d10v5 {{ size.p }}
{%- endmacro %}

vdd vdda 0 {{ vdd }}
vss vss 0 0
ibias vdda ibias {{ ibias }}
vcm vcm 0 {{ vcm }}
vp1 phi1 0 {{ vdd if phase == 1 else 0 }}
vp1b phi1b 0 {{ 0 if phase == 1 else vdd }}
vp2 phi2 0 {{ vdd if phase == 2 else 0 }}
vp2b phi2b 0 {{ 0 if phase == 2 else vdd }}
x1 vdda vss ibias vcm inp inn outp outn phi1 phi1b phi2 phi2b {{ subcircuit }}

{% if common_mode %}
* COMMON-MODE DRIVE
* The OTA inputs sit on the summing nodes, and an AC current of 1 A enters
* each output in phase.
vprp inp sump 0
vprn inn sumn 0
icmp 0 outp dc 0 ac 1
icmn 0 outn dc 0 ac 1
{% else %}
* PROBE
* A 0 V source from each summing node to its OTA input and a current source
* into each summing node, driven differentially: the voltage run first, then
* the current run after the alter commands below.
vprp inp sump dc 0 ac 1
vprn inn sumn dc 0 ac 1 180
iprp 0 sump dc 0 ac 0
iprn 0 sumn dc 0 ac 0 180
{% endif %}

* CMFB NODES, each driven through an inductor, so a DC path only
{% for drive in cmfb %}
e{{ drive.name }} {{ drive.name }}drive 0 vol='{{ drive.level }}'
l{{ drive.name }} {{ drive.name }}drive {{ drive.node }} 1e9
{% endfor %}

* WIRING
cwsp sump 0 {{ summing_wiring }}
cwsn sumn 0 {{ summing_wiring }}
cwop outp 0 {{ output_wiring }}
cwon outn 0 {{ output_wiring }}

{% if phase == 1 %}
* PHI1 NETWORK
* Unity-gain switches on, the array to VCM through its bottom-plate switches,
* the feedback switches off.
{{ gate("u_p", "outn", "sump", gates.unity, true) }}
{{ gate("u_n", "outp", "sumn", gates.unity, true) }}
cap sump botp {{ array }}
can sumn botn {{ array }}
{{ gate("b_p", "botp", "vcm", gates.bottom, true) }}
{{ gate("b_n", "botn", "vcm", gates.bottom, true) }}
{{ gate("f_p", "outp", "botn", gates.feedback, false) }}
{{ gate("f_n", "outn", "botp", gates.feedback, false) }}
{% else %}
* PHI2 NETWORK
* Cf through its feedback switch, Cs to VCM through its bottom-plate switch,
* the next stage behind its own switch, the unity-gain switches off. Each 1 GH
* inductor closes the loop at DC and is open at the frequencies of the runs.
{{ gate("f_p", "outp", "fbp", gates.feedback, true) }}
{{ gate("f_n", "outn", "fbn", gates.feedback, true) }}
cfp fbp sumn {{ cf }}
cfn fbn sump {{ cf }}
lfp outp sumn 1e9
lfn outn sump 1e9
csp sump dp {{ cs }}
csn sumn dn {{ cs }}
{{ gate("b_p", "dp", "vcm", gates.bottom, true) }}
{{ gate("b_n", "dn", "vcm", gates.bottom, true) }}
{{ gate("x_p", "outp", "zp", gates.next, true) }}
{{ gate("x_n", "outn", "zn", gates.next, true) }}
clp zp 0 {{ load }}
cln zn 0 {{ load }}
{{ gate("u_p", "outn", "sump", gates.unity, false) }}
{{ gate("u_n", "outp", "sumn", gates.unity, false) }}
{% endif %}

{% if not common_mode %}
* With D the half differential voltage of the summing nodes in the voltage run
* and A the half differential probe current in the current run, the loop gain
* is T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -D/(D + 1) and Ti = -(1 + A)/A.
{% endif %}
.control
set numdgt=15
op
print v(outp)-v(outn)
print (v(outp)+v(outn))/2
ac dec {{ points_per_decade }} {{ start }} {{ stop }}
{% if common_mode %}
let z = (v(outp) + v(outn))/2
wrdata {{ output }} z
{% else %}
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
ac dec {{ points_per_decade }} {{ start }} {{ stop }}
let d = (ac1.v(sump) - ac1.v(sumn))/2
let a = (ac2.i(vprp) - ac2.i(vprn))/2
let tv = -d/(d + 1)
let ti = -(1 + a)/a
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata {{ output }} t
{% endif %}
.endc
.end
