* dalint edge bench: {{ reference }} fanout of {{ fanout }} at {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temperature }}
.option gmin=1e-15

* supplies
VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0

* a straight ramp up, then down after half a period
Vin n0 0 PULSE(0 {{ vdd }} {{ delay }} {{ ramp }} {{ ramp }} {{ width }} {{ period }})

* stages, each net loaded by {{ fanout }} inputs
{%- for line in instances %}
{{ line }}
{%- endfor %}

* analysis
.tran {{ step }} {{ stop }} 0 {{ step }}
{%- for meas in measures %}
{{ meas }}
{%- endfor %}
.end
