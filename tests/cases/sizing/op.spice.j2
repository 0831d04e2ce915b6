* ota operating point at {{ corner }}, unity gain with an ideal common-mode loop
.lib "{{ library }}" {{ process }}
.include {{ netlist }}
.temp {{ temp }}

vdd vdda 0 {{ vdd }}
vsense vdda vdda_ota 0
vss vss 0 0
ibias vdda ibias {{ ibias }}
vcm vcm 0 {{ vcm }}
vp1 phi1 0 0
vp1b phi1b 0 {{ vdd }}
vp2 phi2 0 0
vp2b phi2b 0 {{ vdd }}
x1 vdda_ota vss ibias vcm inp inn outp outn phi1 phi1b phi2 phi2b ota

rfa outp inn 1
rfb outn inp 1
ecm x1.cmc 0 vol='v(x1.vbcm) + 20*((v(outp)+v(outn))/2 - {{ vcm }})'

.control
op
{% for node in nodes %}
print v({{ node }})
{% endfor %}
print i(vsense)
.endc
.end
