* dalint repeated-edge bench: {{ cell }} at {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temperature }}
.option {{ options }}

* supplies, which also hold the side inputs
VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0
{%- for copy in copies %}

* {{ copy.label }}
V{{ copy.input }} {{ copy.input }} 0 PWL({{ copy.wave }})
X{{ copy.name }} {{ copy.ports | join(' ') }} {{ cell }}
{%- for load in copy.loads %}
C{{ load.node }} {{ load.node }} 0 {{ load.value }}
{%- endfor %}
{%- endfor %}

* analysis
.tran {{ step }} {{ stop }} 0 {{ step }}
* a .meas right at the stop time reads out of its interval, so the run's end is found one step earlier
.meas tran {{ reached }} find v(VPWR) at={{ last }}
{%- for copy in copies %}
{%- for meas in copy.measures %}
.meas tran {{ meas.name }} when v({{ meas.node }})={{ meas.level }} {{ meas.direction }}=1 td={{ copy.after }}
{%- endfor %}
{%- endfor %}
.end
