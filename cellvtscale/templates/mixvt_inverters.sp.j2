* mixed-finger inverters, {{ name }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temperature }}
.option reltol=1e-4 method=gear

* SOURCES
* vhold lifts the input for the operating point with the input high, and is 0 in the transient.
vinput ramp 0 pwl(0 0 {{ rise_start }}n 0 {{ rise_end }}n {{ vdd }} {{ fall_start }}n {{ vdd }} {{ fall_end }}n 0)
vhold in ramp 0
vloads load_supply 0 {{ vdd }}

{% for inverter in inverters %}
* {{ inverter.name | upper }}
vsupply_{{ inverter.name }} supply_{{ inverter.name }} 0 {{ vdd }}
{% for group in inverter.groups %}
{% if group.polarity == "n" %}
x{{ group.name }} out_{{ inverter.name }} in 0 0 {{ group.model }} w={{ width }} l={{ length }} m={{ group.units }}
{% else %}
x{{ group.name }} out_{{ inverter.name }} in supply_{{ inverter.name }} supply_{{ inverter.name }} {{ group.model }} w={{ width }} l={{ length }} m={{ group.units }}
{% endif %}
{% endfor %}
vmeter_{{ inverter.name }} out_{{ inverter.name }} load_{{ inverter.name }} 0
{% for copy in range(fanout) %}
xload_n_{{ inverter.name }}_{{ copy }} far_{{ inverter.name }}_{{ copy }} load_{{ inverter.name }} 0 0 {{ models_of.n }} w={{ width }} l={{ length }} m={{ units.n }}
xload_p_{{ inverter.name }}_{{ copy }} far_{{ inverter.name }}_{{ copy }} load_{{ inverter.name }} load_supply load_supply {{ models_of.p }} w={{ width }} l={{ length }} m={{ units.p }}
{% endfor %}

{% endfor %}
.control
set num_threads=1
{% for inverter in inverters %}
{% for group in inverter.groups if group.delvto %}
let shifted = @m.x{{ group.name }}.m{{ group.model }}[delvto] + {{ group.delvto }}
alter @m.x{{ group.name }}.m{{ group.model }}[delvto] = $&shifted
{% endfor %}
{% endfor %}

* LEAKAGE AND THRESHOLDS
* Each device's VT is read where it is off, the n devices with the input low and the p devices with it high.
op
{% for inverter in inverters %}
let leakage_low_{{ inverter.name }} = -i(vsupply_{{ inverter.name }})
print leakage_low_{{ inverter.name }} >> measures
{% for group in inverter.groups %}
{% if group.polarity == "n" %}
let vth_{{ group.name }} = @m.x{{ group.name }}.m{{ group.model }}[vth]
print vth_{{ group.name }} >> measures
{% endif %}
{% endfor %}
{% endfor %}
alter vhold dc={{ vdd }}
op
{% for inverter in inverters %}
let leakage_high_{{ inverter.name }} = -i(vsupply_{{ inverter.name }})
print leakage_high_{{ inverter.name }} >> measures
{% for group in inverter.groups if group.polarity == "p" %}
let vth_{{ group.name }} = @m.x{{ group.name }}.m{{ group.model }}[vth]
print vth_{{ group.name }} >> measures
{% endfor %}
{% endfor %}
alter vhold dc=0

* SWITCHING
tran {{ step }}n {{ stop }}n 0 {{ step }}n
{% for inverter in inverters %}
meas tran tphl_{{ inverter.name }} trig v(in) val={{ middle }} rise=1 targ v(out_{{ inverter.name }}) val={{ middle }} fall=1
meas tran tplh_{{ inverter.name }} trig v(in) val={{ middle }} fall=1 targ v(out_{{ inverter.name }}) val={{ middle }} rise=1
meas tran charge_{{ inverter.name }} integ i(vsupply_{{ inverter.name }}) from=0 to={{ stop }}n
meas tran load_charge_{{ inverter.name }} integ i(vmeter_{{ inverter.name }}) from={{ fall_start }}n to={{ stop }}n
print tphl_{{ inverter.name }} >> measures
print tplh_{{ inverter.name }} >> measures
print charge_{{ inverter.name }} >> measures
print load_charge_{{ inverter.name }} >> measures
{% endfor %}
quit
.endc
.end
