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

* toggling input
{%- for source in sources %}
V{{ source.pin }} {{ source.node }} 0 PULSE({{ source.v1 }} {{ source.v2 }} {{ source.delay }} {{ source.ramp }} {{ source.ramp }} {{ source.width }} {{ source.period }})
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
