* dalint {{ bench }} bench: {{ cell }} at {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
{%- for line in extra_includes %}
.include "{{ line }}"
{%- endfor %}
.temp {{ temperature }}
.option {{ options }}

* supplies
VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0

* stimulus
{%- for source in sources %}
V{{ source.pin }} {{ source.node }} 0 PULSE({{ source.v1 }} {{ source.v2 }} {{ source.delay }} {{ source.ramp }} {{ source.ramp }} {{ source.width }} {{ source.period }})
{%- endfor %}

* device under test
{%- for instance in instances %}
{{ instance.name }} {{ instance.ports | join(' ') }} {{ instance.cell }}
{%- endfor %}
{%- if meters %}

* current meters
{%- for meter in meters %}
{{ meter.name }} {{ meter.plus }} {{ meter.minus }} 0
{%- endfor %}
{%- endif %}

* loads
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
