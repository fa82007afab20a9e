* dalint loaded-energy bench: {{ case }} at {{ corner }}
.lib "{{ models }}" {{ section }}
{%- for path in netlists %}
.include "{{ path }}"
{%- endfor %}
.temp {{ temperature }}
.option gmin=1e-15

* counted supplies
VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0

* driver supply, not counted
Vdrive_vpwr drive_vpwr 0 {{ vdd }}
Vdrive_vpb drive_vpb 0 {{ vdd }}

* side-input ties, the high one counted
{%- for net, value in ties.items() %}
V{{ net }} {{ net }} 0 {{ value }}
{%- endfor %}

* kit inv_2 from a toggling source
Vdrive drive 0 PWL(
{%- for line in wave %}
+ {{ line }}
{%- endfor %}
+ )
{{ driver }}

* stages and loads
{%- for line in instances %}
{{ line }}
{%- endfor %}

* wire
{%- for net in wired %}
Cwire_{{ net }} {{ net }} 0 {{ wire }}
{%- endfor %}

* analysis
{{ analysis }}
{%- for meas in measures %}
{{ meas }}
{%- endfor %}
.end
