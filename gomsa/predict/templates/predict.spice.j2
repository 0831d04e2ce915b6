* {{ subcircuit }} in its phi2 network at {{ corner }}, output at {{ level }} V differential: operating point{{ ", gm of every device" if instances else "" }}{{ ", AC run of the loop" if output else "" }}
.lib "{{ library }}" {{ process }}
.include {{ netlist }}
.temp {{ temp }}

vdd vdda 0 {{ vdd }}
vss vss 0 0
ibias vdda ibias {{ ibias }}
vcm vcm 0 {{ vcm }}
vp1 phi1 0 0
vp1b phi1b 0 {{ vdd }}
vp2 phi2 0 {{ vdd }}
vp2b phi2b 0 0
x1 vdda vss ibias vcm sump sumn outp outn phi1 phi1b phi2 phi2b {{ subcircuit }}

* PHI2 NETWORK
* The ideal capacitors and DC paths below live in this deck only. Each 1 GH
* inductor closes the loop at DC across its feedback capacitor and is open at
* the frequencies of the AC run. The source in series with it sets the output
* level, half of it on each side.
cfp outp sumn {{ cf }}
cfn outn sump {{ cf }}
lfp outp levelp 1e9
lfn outn leveln 1e9
vlevelp levelp sumn {{ level_p }}
vleveln leveln sump {{ level_n }}
csp sump dacp {{ cs }}
csn sumn dacn {{ cs }}
vdacp dacp vcm dc 0 ac 0.5
vdacn dacn vcm dc 0 ac -0.5
clp outp 0 {{ load }}
cln outn 0 {{ load }}

* CMFB NODES, each driven through an inductor, so a DC path only
{% for drive in cmfb %}
e{{ drive.name }} {{ drive.name }}drive 0 vol='{{ drive.level }}'
l{{ drive.name }} {{ drive.name }}drive {{ drive.node }} 1e9
{% endfor %}

.control
op
print v(outp)-v(outn)
print (v(outp)+v(outn))/2
{% for item in prints %}
print {{ item }}
{% endfor %}
{% for instance in instances %}
print @m.x1.x{{ instance.name }}.msky130_fd_pr__{{ instance.kind }}[gm]
{% endfor %}
{% if output %}
ac dec {{ points_per_decade }} {{ start }} {{ stop }}
let gain = (v(outp) - v(outn)) / (v(sump) - v(sumn))
wrdata {{ output }} gain
{% endif %}
.endc
.end
