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
{% if leakage %}

* LEAKAGE PER STATE
* Leakage is taken at gmin 1e-15. The transients keep ngspice's default of 1e-12, the gmin of the sign-off's own
* runs, because the operating point of stacked nodes before each edge moves with it.
{% for state in leakage %}
{% for pin, level in state %}
alter @vsource_{{ pin }}[pulse] = [ {{ level }} {{ level }} {{ start }}n 1n 1n 1 2 ]
{% endfor %}
option gmin=1e-15
op
let leak{{ loop.index0 }} = -i(vsupply)
print leak{{ loop.index0 }} >> measures
* The same state held in a transient, read as a second method. It runs at gmin 1e-19, where gmin no longer moves
* the leakage, since ngspice puts gmin across every junction and a shunt shared with the operating point would
* pass unseen.
option gmin=1e-19
tran {{ hold_step }}n {{ hold_stop }}n 0 {{ hold_step }}n
meas tran hold{{ loop.index0 }} avg i(vsupply) from={{ hold_from }}n to={{ hold_stop }}n
print hold{{ loop.index0 }} >> measures
{% endfor %}
option gmin=1e-12
{% endif %}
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
quit
.endc
.end
