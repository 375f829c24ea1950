* {{ cell }} at {{ corner }}, {{ title }}
{{ models }}
.include '{{ netlist }}'
.temp {{ temperature }}
* Power runs need reltol 1e-4.
.option reltol=1e-4 trtol=3 method=gear chgtol=1e-16

* SOURCES
vsupply supply 0 {{ supply }}
{% for pin in inputs %}
vsource_{{ pin }} source_{{ pin }} 0 pulse(0 0 {{ start }}n 1n 1n 1 2)
vdrive_{{ pin }} source_{{ pin }} pin_{{ pin }} 0
{% endfor %}

* CELL AND LOADS
xcell {{ ports | join(' ') }} {{ cell }}
{% for output in outputs %}
vload_{{ output }} out_{{ output }} load_{{ output }} 0
cload_{{ output }} load_{{ output }} 0 1f
{% endfor %}

.control
set num_threads=1
{% if runs %}
save{% for pin in inputs %} v(pin_{{ pin }}) i(vdrive_{{ pin }}){% endfor %} i(vsupply){% for output in outputs %} v(out_{{ output }}) i(vload_{{ output }}){% endfor %}

{% endif %}
{% for run in runs %}

* {{ run.description }}
{% for output, load in run.loads %}
alter cload_{{ output }} = {{ load }}
{% endfor %}
{% for pin, values in run.sources %}
alter @vsource_{{ pin }}[pulse] = [ {{ values }} ]
{% endfor %}
tran {{ run.max_step }}n {{ run.stop }}n 0 {{ run.max_step }}n
{% for measure in run.measures %}
{{ measure }}
{% endfor %}
{% for name in run.printed %}
print {{ name }} >> measures
{% endfor %}
{% endfor %}
{% if leakage %}

* LEAKAGE PER STATE
* ngspice puts gmin across every junction, and at 1e-15 that shunt added up to 81 % to a quiet state's leakage. So each
* state's operating point is taken at gmin 1e-18 and again at 1e-19, the own check's second value, below which
* ngspice gives the same point. The edges above keep the default of 1e-12, the gmin of the sign-off's own runs,
* because the operating point of stacked nodes before each edge moves with it.
* A node inside an off stack steps by millivolts between Newton iterations at these gmins, so vntol is 3 mV and
* itl1 10000. The transient fallback is off, since its 10 us leaves such a node unsettled, so an operating point
* that does not converge fails the run.
optran 1 1 1 0 0 0
option reltol=1e-6 vntol=3e-3 itl1=10000
{% for state in leakage %}
{% for pin, level in state %}
alter @vsource_{{ pin }}[pulse] = [ {{ level }} {{ level }} {{ start }}n 1n 1n 1 2 ]
{% endfor %}
option gmin=1e-18
op
let leak{{ loop.index0 }} = -i(vsupply)
print leak{{ loop.index0 }} >> measures
option gmin=1e-19
op
let second{{ loop.index0 }} = -i(vsupply)
print second{{ loop.index0 }} >> measures
{% endfor %}
{% endif %}
quit
.endc
.end
