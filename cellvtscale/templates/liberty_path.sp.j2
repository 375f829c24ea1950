* path {{ name }} at {{ corner }}
{{ models }}
{% for netlist in netlists %}
.include '{{ netlist }}'
{% endfor %}
.temp {{ temperature }}
* The operating point of five OSDI cells in a chain failed on ngspice's default 100 iterations when only the
* order of the elements changed, so the limit is raised; it changes no converged value.
.option reltol=1e-4 method=gear itl1=500

* SOURCES
vsupply supply 0 {{ supply }}
vinput in 0 pwl(0 0 {{ start }}n 0 {{ ramp_end }}n {{ supply }})

* CELLS AND LOADS
{% for instance in instances %}
{{ instance }}
{% endfor %}
{% for load in end_loads %}
{{ load }}
{% endfor %}

* WIRES
* One resistor with half the wire's capacitance at each end, as the SPEF writes it
{% for wire in wires %}
rwire{{ loop.index }} {{ wire.net }} {{ wire.net }}_load {{ wire.ohms }}
cwire{{ loop.index }}a {{ wire.net }} 0 {{ wire.half }}p
cwire{{ loop.index }}b {{ wire.net }}_load 0 {{ wire.half }}p
{% endfor %}

.control
set num_threads=1
{% for edge in edges %}
{% if edge.source %}
alter @vinput[pwl] = [ {{ edge.source }} ]
{% endif %}
tran {{ step }}n {{ stop }}n 0 {{ step }}n
meas tran arrival_{{ edge.name }} trig v(in) val={{ middle }} {{ edge.name }}=1 targ v(out) val={{ middle }} {{ edge.end }}=1
print arrival_{{ edge.name }} >> measures
{% endfor %}
quit
.endc
.end
