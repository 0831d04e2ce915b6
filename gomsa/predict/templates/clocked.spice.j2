* ota clocked in its MDAC network at {{ corner }}: output common mode at the end of each phase
.lib "{{ library }}" {{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol={{ reltol }}
{% macro gate(item) -%}
x{{ item.name }}n {{ item.left }} {{ item.phase }} {{ item.right }} vss sky130_fd_pr__nfet_g5v0d10v5 {{ item.n }}
x{{ item.name }}p {{ item.left }} {{ item.phase }}b {{ item.right }} vdda sky130_fd_pr__pfet_g5v0d10v5 {{ item.p }}
{%- endmacro %}

* SUPPLIES
vdd vdda 0 {{ vdd }}
vss vss 0 0
ibias vdda ibias {{ ibias }}
vcm vcm 0 {{ vcm }}

* CLOCKS
{% for clock in clocks %}
v{{ clock.name }} {{ clock.name }} 0 pulse({{ clock.initial }} {{ clock.pulsed }} {{ clock.delay }} {{ edge }} {{ edge }} {{ clock.width }} {{ period }})
{% endfor %}

* INPUT AND DAC, the decision following the sign of the input
{% for source in sources %}
v{{ source.node }} {{ source.node }} 0 pwl(
{% for time, level in source.points %}
+ {{ time }} {{ level }}
{% endfor %}
+ )
{% endfor %}

* OTA AND WIRING
x1 vdda vss ibias vcm sump sumn outp outn phi1 phi1b phi2 phi2b ota
cwsp sump 0 {{ summing_wiring }}
cwsn sumn 0 {{ summing_wiring }}
cwop outp 0 {{ output_wiring }}
cwon outn 0 {{ output_wiring }}

* ARRAY: Cs and Cf of each side sample the input in phi1
csp sump bsp {{ cs }}
csn sumn bsn {{ cs }}
cfp sump bfp {{ cf }}
cfn sumn bfn {{ cf }}

* NEXT STAGE: samples the output in phi2, precharged to the opposite extreme in phi1
vprep prep 0 {{ precharge.p }}
vpren pren 0 {{ precharge.n }}
clp zp 0 {{ load }}
cln zn 0 {{ load }}

* SWITCHES
{% for item in gates %}
{{ gate(item) }}
{% endfor %}

.ic v(x1.cmc)={{ cmc }}

.control
tran {{ print_step }} {{ stop }} 0 {{ max_step }}
let cm = (v(outp) + v(outn)) / 2
{% for period in periods %}
meas tran cm_phi1_{{ loop.index0 }} find cm at={{ period.phi1 }}
meas tran cm_phi2_{{ loop.index0 }} find cm at={{ period.phi2 }}
meas tran cmc_{{ loop.index0 }} find v(x1.cmc) at={{ period.phi2 }}
{% endfor %}
.endc
.end
