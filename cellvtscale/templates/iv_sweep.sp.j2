* I-V sweep, {{ kit }} {{ process }} {{ flavour }}
{% for line in models %}
{{ line }}
{% endfor %}

* BIAS
* The p device sees the negative of each n bias, with source and body at 0.
vgate gate_n 0 0
egate gate_p 0 gate_n 0 -1
vlinear linear_n 0 {{ linear_vds }}
elinear linear_p 0 linear_n 0 -1
vsaturation saturation_n 0 {{ supplies[0] }}
esaturation saturation_p 0 saturation_n 0 -1

* DEVICES
{% for polarity in ("n", "p") %}
vmeter_linear_{{ polarity }} linear_{{ polarity }} drain_linear_{{ polarity }} 0
vmeter_diode_{{ polarity }} gate_{{ polarity }} drain_diode_{{ polarity }} 0
vmeter_saturation_{{ polarity }} saturation_{{ polarity }} drain_saturation_{{ polarity }} 0
{% for bias in ("linear", "diode", "saturation") %}
{{ devices[polarity].instance(bias ~ "_" ~ polarity, "drain_" ~ bias ~ "_" ~ polarity, "gate_" ~ polarity, "0", "0") }}
{% endfor %}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
save {{ currents | join(" ") }}
{% for temp in temperatures %}
reset
option temp={{ temp }}
{% set outer = loop.index0 %}
{% for vds in supplies %}
alter vsaturation dc={{ vds }}
dc vgate 0 {{ top }} {{ step }}
wrdata {{ file(outer, loop.index0) }} {{ currents | join(" ") }}
{% endfor %}
{% endfor %}
quit
.endc
.end
