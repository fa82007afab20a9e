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

* stages
{%- for instance in instances %}
{{ instance.name }} {{ instance.ports | join(' ') }} {{ instance.cell }}
{%- endfor %}

* wires, one a stage output
{%- for load in loads %}
C{{ load.node }} {{ load.node }} 0 {{ load.value }}
{%- endfor %}

* start-up
* The stage nets start at alternate rails. With an odd count exactly one stage starts against its input,
* and its edge sets the ring going from the first step. Left to its operating point, a ring could rest
* at the mid level.
{%- for load in loads %}
.ic v({{ load.node }})={{ vdd if loop.index is odd else 0 }}
{%- endfor %}
{%- if analysis %}

* analysis
{{ analysis }}
{%- for meas in measures %}
{{ meas }}
{%- endfor %}
{%- endif %}
.end
