* dalint {{ bench }} bench: {{ cell }} at {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
{%- for line in extra_includes %}
.include "{{ line }}"
{%- endfor %}
.temp {{ temperature }}
.option {{ options }}

* supplies, which also hold the side inputs
VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0

* chain input
{%- for source in sources %}
V{{ source.pin }} {{ source.node }} 0 PULSE({{ source.v1 }} {{ source.v2 }} {{ source.delay }} {{ source.ramp }} {{ source.ramp }} 1 2)
{%- endfor %}

* stages
{%- for instance in instances %}
{{ instance.name }} {{ instance.ports | join(' ') }} {{ instance.cell }}
{%- endfor %}

* wires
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
