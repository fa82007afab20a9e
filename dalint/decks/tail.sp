* dalint tail bench: {{ reference }} into a fanout of {{ fanout }} at {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temperature }}
.option gmin=1e-15

* supplies
VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0
{%- for copy in copies %}

* {{ copy.label }}
V{{ copy.name }} {{ copy.name }}_in 0 PWL({{ copy.wave }})
{%- for line in copy.instances %}
{{ line }}
{%- endfor %}
{%- endfor %}

* analysis
.tran {{ step }} {{ stop }} 0 {{ step }}
.meas tran reached find v(VPWR) at={{ last }}
{%- for copy in copies %}
.meas tran {{ copy.name }}_in when v({{ copy.name }}_in)={{ copy.input_level }} {{ copy.input_edge }}=1
.meas tran {{ copy.name }}_out when v({{ copy.name }}_out)={{ copy.output_level }} {{ copy.output_edge }}=1
{%- endfor %}
.end
