* dalint {{ bench }} bench: {{ cell }} at {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
{%- for line in extra_includes %}
.include "{{ line }}"
{%- endfor %}
.temp {{ temperature }}
.option {{ options }}
* the library's driver waveform, level against time, both from 0 to 1
.func driver_edge(x) {pwl(x, {{ shape }})}

* supplies, which also hold the side inputs
VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0

* toggling input
{%- for source in sources %}
V{{ source.pin }}_u u_{{ source.node }} 0 PULSE(0 1 {{ source.delay }} {{ source.ramp }} {{ source.ramp }} {{ source.width }} {{ source.period }})
V{{ source.pin }}_d d_{{ source.node }} 0 PULSE(0 1 {{ source.turn }} {{ source.flip }} {{ source.flip }} {{ source.hold }} {{ source.period }})
V{{ source.pin }}_lo lo_{{ source.node }} 0 {{ source.v1 }}
V{{ source.pin }}_hi hi_{{ source.node }} 0 {{ source.v2 }}
B{{ source.pin }} b_{{ source.node }} 0 V = v(lo_{{ source.node }}) + (v(hi_{{ source.node }}) - v(lo_{{ source.node }}))
+ * (v(d_{{ source.node }}) * driver_edge(v(u_{{ source.node }})) + (1 - v(d_{{ source.node }})) * (1 - driver_edge(1 - v(u_{{ source.node }}))))
V{{ source.pin }} {{ source.node }} b_{{ source.node }} 0
{%- endfor %}

* driver where asked, stage under test and next stage
{%- for instance in instances %}
{{ instance.name }} {{ instance.ports | join(' ') }} {{ instance.cell }}
{%- endfor %}

* wires and loads
{%- for load in loads %}
C{{ load.node }} {{ load.node }} 0 {{ load.value }}
{%- endfor %}
{%- if analysis %}

* analysis
{{ analysis }}
{%- for meas in measures %}
{{ meas }}
{%- endfor %}
{%- endif %}
.end
