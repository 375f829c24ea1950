* unit device sweep, {{ kit }} {{ process }}
{% for line in models %}
{{ line }}
{% endfor %}

* BIAS
* The p device sees the negative of each n bias, with source and body at 0.
vgate gate_n 0 0
egate gate_p 0 gate_n 0 -1
vlinear linear_n 0 {{ linear_vds }}
elinear linear_p 0 linear_n 0 -1

* DEVICES
{% for device in devices %}
vmeter_{{ device.name }} {{ device.node }} drain_{{ device.name }} 0
x{{ device.name }} drain_{{ device.name }} gate_{{ device.polarity }} 0 0 {{ device.model }} w={{ width }} l={{ length }}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
save {{ currents | join(" ") }}
{% for temp in temperatures %}
* reset drops every alter, so each shift is set again after it.
reset
option temp={{ temp }}
{% for device in devices if device.delvto %}
let shifted = @m.x{{ device.name }}.m{{ device.model }}[delvto] + {{ device.delvto }}
alter @m.x{{ device.name }}.m{{ device.model }}[delvto] = $&shifted
{% endfor %}
dc vgate 0 {{ top }} {{ step }}
wrdata {{ file(loop.index0) }} {{ currents | join(" ") }}
{% endfor %}
quit
.endc
.end
