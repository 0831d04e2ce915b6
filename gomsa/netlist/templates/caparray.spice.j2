* caparray: Cs and Cf of both sides from common-centroid MIM units
* Dummy units have both plates on VSS and are left out, as LVS drops them.
* Each unit is its own instance, so that each draws its own mismatch.

.subckt caparray SUMP SUMN BSP BFP BSN BFN VSS
{% for name, top, bottom in (("CSP", "SUMP", "BSP"), ("CFP", "SUMP", "BFP"), ("CSN", "SUMN", "BSN"), ("CFN", "SUMN", "BFN")) %}
{% for unit in range(units) %}
X{{ name }}_{{ unit }} {{ top }} {{ bottom }} {{ device }} w={{ unit_w }} l={{ unit_l }}
{% endfor %}
{% endfor %}
.ends caparray
