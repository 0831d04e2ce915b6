gm/ID sweep of {{ model }} at {{ process }}, {{ temp }} C, written by gomsa tables
.lib {{ library }} {{ process }}
.temp {{ temp }}

vg g 0 0
vd d 0 0
vs s 0 0
vb b 0 0

* ONE INSTANCE A LENGTH
* All lengths hang on the same four nodes, so one sweep serves every length.
{% for length in lengths %}
x{{ loop.index0 }} d g s b {{ model }} w={{ width }} l={{ length }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

save v(g) v(d) v(b)
{% for length in lengths %}
{% set outer = loop.index0 %}
{% for parameter in parameters %}
save @m.x{{ outer }}.m{{ model }}[{{ parameter }}]
{% endfor %}
{% endfor %}

* SWEEPS
* VGS is the inner sweep and VDS the outer one; each VDS segment gets its own
* dc command because the VDS steps are not uniform.
{% for bulk in bulk_levels %}
alter vb = {{ bulk }}
{% for segment in drain_segments %}
dc vg {{ gate.start }} {{ gate.stop }} {{ gate.step }} vd {{ segment.start }} {{ segment.stop }} {{ segment.step }}
wrdata {{ output }} all
set appendwrite
{% endfor %}
destroy all
{% endfor %}
.endc
.end
