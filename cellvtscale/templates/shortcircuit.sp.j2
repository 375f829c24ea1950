* short-circuit split, {{ kit }} {{ process }} {{ flavour }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temperature }}
.option reltol=1e-4 method=gear

.subckt inverter in out vdd
{{ n.instance("n", "out", "in", "0", "0") }}
{{ p.instance("p", "out", "in", "vdd", "vdd") }}
.ends inverter

* SOURCES
.param supply={{ points[0].vdd }}
vsupply vdd 0 {supply}
vmeter_supply vdd dut_supply 0
vinput in 0 pwl(0 0 1n 0 2n {supply})

* INVERTER
* Each device's drain meets the output through its own meter, and the load hangs off a third one.
{{ p.instance("dut_p", "drain_p", "in", "dut_supply", "dut_supply") }}
{{ n.instance("dut_n", "drain_n", "in", "0", "0") }}
vmeter_p drain_p out 0
vmeter_n out drain_n 0
vmeter_load out load 0
{% for copy in range(fanout) %}
xload{{ copy }} load far{{ copy }} vdd inverter
{% endfor %}

.control
set num_threads=1
{% for point in points %}
* point {{ loop.index0 }}, {{ point.vdd }} V, input ramps {{ point.rise }} and {{ point.fall }} ns
alterparam supply={{ point.vdd }}
reset
alter vinput pwl = [ 0 0 {{ point.rise_start }}n 0 {{ point.rise_end }}n {{ point.vdd }} {{ point.fall_start }}n {{ point.vdd }} {{ point.fall_end }}n 0 ]
tran {{ point.step }}n {{ point.stop }}n 0 {{ point.step }}n
{% set index = loop.index0 %}
{% for edge in ("rise", "fall") %}
meas tran p{{ index }}_supply_{{ edge }} integ i(vmeter_supply) from={{ point[edge ~ "_start"] }}n to={{ point[edge ~ "_window_end"] }}n
meas tran p{{ index }}_off_{{ edge }} integ i(vmeter_{{ "p" if edge == "rise" else "n" }}) from={{ point[edge ~ "_start"] }}n to={{ point[edge ~ "_window_end"] }}n
meas tran p{{ index }}_leak_supply_{{ edge }} avg i(vmeter_supply) from={{ point[edge ~ "_hold"] }}n to={{ point[edge ~ "_start"] }}n
meas tran p{{ index }}_leak_off_{{ edge }} avg i(vmeter_{{ "p" if edge == "rise" else "n" }}) from={{ point[edge ~ "_hold"] }}n to={{ point[edge ~ "_start"] }}n
print p{{ index }}_supply_{{ edge }} >> measures
print p{{ index }}_off_{{ edge }} >> measures
print p{{ index }}_leak_supply_{{ edge }} >> measures
print p{{ index }}_leak_off_{{ edge }} >> measures
{% endfor %}
meas tran p{{ index }}_load integ i(vmeter_load) from={{ point.fall_start }}n to={{ point.fall_window_end }}n
print p{{ index }}_load >> measures
{% endfor %}
quit
.endc
.end
