Off-grid operating point and fine VGS sweeps of {{ model }} at {{ process }}, {{ temp }} C
.lib {{ library }} {{ process }}
.temp {{ temp }}

vg g 0 {{ sign * gate }}
vd d 0 {{ sign * drain }}
vs s 0 0
vb b 0 {{ -sign * bulk }}

* MEASURED DEVICE
* Its own sources, so that the AC currents below belong to it alone.
vga ga 0 {{ sign * gate }}
vda da 0 {{ sign * drain }}
vsa sa 0 0
vba ba 0 {{ -sign * bulk }}
xa da ga sa ba {{ model }} w=10 l={{ measured_length }} ad=2.9 as=2.9 pd=20.58 ps=20.58

{% for device in devices %}
x{{ device.name }} d g s b {{ model }} w={{ device.w }} l={{ device.l }} ad={{ device.w * 0.29 }} as={{ device.w * 0.29 }} pd={{ 2 * (device.w + 0.29) }} ps={{ 2 * (device.w + 0.29) }}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

op
{% for parameter in parameters %}
print @m.x{{ point }}.m{{ model }}[{{ parameter }}]
{% endfor %}
print @m.xa.m{{ model }}[vth] @m.xa.m{{ model }}[vdsat] @m.xa.m{{ model }}[id]

* one AC run a driven terminal of the measured device, at {{ frequency }} Hz
{% for terminal in ("ga", "da", "sa", "ba") %}
alter @v{{ terminal }}[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let {{ terminal }}_gate_real = real(vga#branch)
let {{ terminal }}_gate_imag = imag(vga#branch)
let {{ terminal }}_drain_real = real(vda#branch)
let {{ terminal }}_drain_imag = imag(vda#branch)
print {{ terminal }}_gate_real {{ terminal }}_gate_imag {{ terminal }}_drain_real {{ terminal }}_drain_imag
alter @v{{ terminal }}[acmag] = 0
{% endfor %}

{% for device in devices %}
{% set outer = device.name %}
{% for parameter in parameters %}
save @m.x{{ outer }}.m{{ model }}[{{ parameter }}]
{% endfor %}
{% endfor %}
save v(g)
dc vg 0 {{ sign * 3.6 }} {{ sign * 0.001 }}
wrdata off_grid.txt all

alter vd = {{ sign * grid_drain }}
alter vb = {{ -sign * grid_bulk }}
dc vg 0 {{ sign * 3.6 }} {{ sign * 0.001 }}
wrdata on_grid.txt all
.endc
.end
