* ota at {{ corner }} in unity gain, {{ offset }} V in series with the {{ booster }} booster's first input
.lib "{{ library }}" {{ process }}
.include {{ netlist }}
.temp {{ temp }}

vdd vdda 0 {{ vdd }}
vss vss 0 0
ibias vdda ibias {{ ibias }}
vcm vcm 0 {{ vcm }}
vp1 phi1 0 0
vp1b phi1b 0 {{ vdd }}
vp2 phi2 0 0
vp2b phi2b 0 {{ vdd }}
x1 vdda vss ibias vcm inp inn outp outn phi1 phi1b phi2 phi2b ota

rfa outp inn 1
rfb outn inp 1
ecm x1.cmc 0 vol='v(x1.vbcm) + 20*((v(outp)+v(outn))/2 - {{ vcm }})'

.control
op
print v(inp)-v(inn)
.endc
.end
