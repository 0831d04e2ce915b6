* MIM units of {{ side }} x {{ side }} um at library section {{ section }}
.lib "{{ library }}" {{ section }}

vdrive in 0 dc 0 ac 1
{% for index in range(count) %}
vsense{{ index }} in n{{ index }} 0
xunit{{ index }} n{{ index }} 0 sky130_fd_pr__cap_mim_m3_1 w={{ side }} l={{ side }}
{% endfor %}

.control
ac lin 1 {{ frequency }} {{ frequency }}
{% for index in range(count) %}
let c{{ index }} = abs(imag(i(vsense{{ index }}))) / (2 * pi * {{ frequency }})
echo "unit {{ index }} = $&c{{ index }}"
{% endfor %}
.endc
.end
