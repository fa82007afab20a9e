* dalint path bench: {{ case }} at {{ corner }}
.lib "{{ models }}" {{ section }}
{%- for path in netlists %}
.include "{{ path }}"
{%- endfor %}
.temp {{ temperature }}
.option gmin=1e-15

* supplies and side-input ties
VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0
{%- for net, value in ties.items() %}
V{{ net }} {{ net }} 0 {{ value }}
{%- endfor %}

* kit inv_2 from a ramp
Vdrive drive 0 PULSE({{ source.v1 }} {{ source.v2 }} {{ source.delay }} {{ source.ramp }} {{ source.ramp }} 1 2)
{{ driver }}

* stages and loads
{%- for line in instances %}
{{ line }}
{%- endfor %}

* outputs off the path
{%- for load in loads %}
C{{ load.node }} {{ load.node }} 0 {{ load.value }}
{%- endfor %}

* analysis
{{ analysis }}
{%- for meas in measures %}
{{ meas }}
{%- endfor %}
.end
