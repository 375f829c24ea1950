* threshold shift survey, {{ kit }} {{ process }}
{% for line in models %}
{{ line }}
{% endfor %}

* BIAS
* Both devices at VGS = VDS = VDD in magnitude, source and body at 0
vgate_n gate_n 0 {{ vdd }}
vgate_p gate_p 0 -{{ vdd }}
{% for device in devices %}
vmeter_{{ device.polarity }} gate_{{ device.polarity }} drain_{{ device.polarity }} 0
{{ device.instance }}
{% endfor %}

.control
set num_threads=1
op
{% for device in devices %}
let current_{{ device.polarity }}_before = i(vmeter_{{ device.polarity }})
print current_{{ device.polarity }}_before >> measures
let parameter_{{ device.polarity }}_before = {{ device.parameter }}
print parameter_{{ device.polarity }}_before >> measures
let shifted = {{ device.parameter }} + {{ shift }}
alter {{ device.parameter }} = $&shifted
{% endfor %}
op
{% for device in devices %}
let current_{{ device.polarity }}_after = i(vmeter_{{ device.polarity }})
print current_{{ device.polarity }}_after >> measures
let parameter_{{ device.polarity }}_after = {{ device.parameter }}
print parameter_{{ device.polarity }}_after >> measures
{% endfor %}
quit
.endc
.end
