* {{ cell }} at {{ corner }}, {{ title }}
{{ models }}
.include '{{ netlist }}'
.temp {{ temperature }}
* Power runs need reltol 1e-4.
.option reltol=1e-4 trtol=3 method=gear chgtol=1e-16

* SOURCES
vhigh high 0 {{ supply }}
vinput input 0 pulse(0 {{ supply }} {{ start }}n 1n 1n 1 2)

* LEAKAGE COPIES
{% for copy in leakage %}
vleak{{ loop.index0 }} leak{{ loop.index0 }} 0 {{ supply }}
x{{ copy.name }} {{ copy.ports | join(' ') }} {{ cell }}
{% endfor %}

* ARC COPIES
{% for copy in copies %}
vsupply_{{ copy.name }} supply_{{ copy.name }} 0 {{ supply }}
vdrive_{{ copy.name }} input drive_{{ copy.name }} 0
x{{ copy.name }} {{ copy.ports | join(' ') }} {{ cell }}
{% for output in copy.outputs %}
vload_{{ copy.name }}_{{ output }} out_{{ copy.name }}_{{ output }} load_{{ copy.name }}_{{ output }} 0
cload_{{ copy.name }}_{{ output }} load_{{ copy.name }}_{{ output }} 0 1f
{% endfor %}
{% endfor %}

.control
set num_threads=1
{% if leakage %}
* LEAKAGE PER STATE
* Leakage is taken at gmin 1e-15. The transients keep ngspice's default of 1e-12, the gmin of the sign-off's own
* runs, because the operating point of stacked nodes before each edge moves with it.
option gmin=1e-15
op
{% for copy in leakage %}
let {{ copy.name }}_leak = -i(vleak{{ loop.index0 }})
print {{ copy.name }}_leak >> measures
{% endfor %}
option gmin=1e-12
{% endif %}
{% if rows %}
save v(input){% for copy in copies %} i(vsupply_{{ copy.name }}) i(vdrive_{{ copy.name }}){% for output in copy.outputs %} v(out_{{ copy.name }}_{{ output }}) i(vload_{{ copy.name }}_{{ output }}){% endfor %}{% endfor %}

{% endif %}
{% for row in rows %}

* ROW {{ row.name }}: slew {{ row.slew }} ns
{% for copy, loads in row.loads %}
{% for output, load in loads %}
alter cload_{{ copy }}_{{ output }} = {{ load }}
{% endfor %}
{% endfor %}
{% for run in row.runs %}
alter @vinput[pulse] = [ {{ run.low }} {{ run.high }} {{ start }}n {{ row.ramp }}n {{ row.ramp }}n 1 2 ]
tran {{ row.step }}n {{ row.stop }}n
{% for measure in run.measures %}
{{ measure }}
{% endfor %}
{% for name in run.printed %}
print {{ name }} >> measures
{% endfor %}
{% endfor %}
{% endfor %}
quit
.endc
.end
