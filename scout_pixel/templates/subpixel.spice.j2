{#- ======================================================================== #}
{#- subpixel.spice.j2 : analog part of a pixel, shared by the cells        #}
{#- ======================================================================== #}
{#- Nodes and devices take the subpixel's suffix: "" in led_pixel, "_A" and
    "_B" in rz_pixel. #}

{%- macro fet(name, d, g, s, b, dev) %}
{%- for i in range(dev.nf) %}
X{{ name }}_{{ i }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w }} l={{ dev.l }}
{%- endfor %}
{%- endmacro %}

{%- macro part(name, a, b, dev, extra="") %}
{%- for i in range(dev.nf) %}
X{{ name }}_{{ i }} {{ a }} {{ b }} {{ extra }}{{ dev.model }} {% if "res_" not in dev.model %}w={{ dev.w }} {% endif %}l={{ dev.l }}
{%- endfor %}
{%- endmacro %}

{%- macro analog(pixel, x="", vsource="VSOURCE") %}

* current source, cascode and anode isolation
{{- fet("t1" ~ x, "A" ~ x, vsource, "VDDA", "VDDA", pixel.t1) }}
{{- fet("t2" ~ x, "D" ~ x, "CL" ~ x, "A" ~ x, "VDDA", pixel.t2) }}
{{- fet("t3" ~ x, "ANODE" ~ x, "VSS", "D" ~ x, "VDDA", pixel.t3) }}

* local cascode gate: series resistor from the line, hold capacitor to VSS,
* and a capacitor from CTRL that cancels the drain step of t2
{{- part("rc" ~ x, "VCASC", "CL" ~ x, pixel.rc, "VSS ") }}
{{- part("ccl" ~ x, "CL" ~ x, "VSS", pixel.ccl) }}
{{- part("cn" ~ x, "CL" ~ x, "CTRL" ~ x, pixel.cn) }}

* pull-downs
{{- fet("t4" ~ x, "ANODE" ~ x, "CTRL" ~ x, "VOFF", "VSS", pixel.t4) }}
{{- fet("t7" ~ x, "D" ~ x, "CTRL" ~ x, "VSS", "VSS", pixel.t7) }}

* kick inverter
{{- fet("t5" ~ x, "B" ~ x, "CTRL" ~ x, "VCORE", "VCORE", pixel.t5) }}
{{- fet("t6" ~ x, "B" ~ x, "CTRL" ~ x, "VSS", "VSS", pixel.t6) }}

* compensation capacitor, accumulation on node B
{{- fet("cc" ~ x, "B" ~ x, "A" ~ x, "B" ~ x, "B" ~ x, pixel.ccomp) }}
{%- endmacro %}
