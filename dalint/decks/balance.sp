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

* input sequence
{%- for wave in waves %}
V{{ wave.pin }} {{ wave.pin }} 0 PWL(
{%- for line in wave.lines %}
+ {{ line }}
{%- endfor %}
+ )
{%- endfor %}

* device under test
{%- for instance in instances %}
{{ instance.name }} {{ instance.ports | join(' ') }} {{ instance.cell }}
{%- endfor %}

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
