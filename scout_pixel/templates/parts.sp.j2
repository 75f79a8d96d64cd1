{#- ======================================================================== #}
{#- parts.sp.j2 : pieces shared by the transient benches                     #}
{#- ======================================================================== #}

{%- macro led(x="") %}
* LED{{ x | upper }}: six junctions with their capacitance, cathode at -2.75 V
vcathode{{ x }}  cathode{{ x }}   0         -2.75
vjunction{{ x }} anode{{ x }}     junction{{ x }}  0
bled{{ x }}      junction{{ x }}  cathode{{ x }}   i = {{ led_is }}*(exp(v(junction{{ x }}, cathode{{ x }})/{{ led_nvt }}) - 1)
cled{{ x }}      anode{{ x }}     cathode{{ x }}   {{ led_c_ff }}f
{%- endmacro %}

{%- macro supplies() %}
* supplies and reference, generator enabled
vdda      vdda      0         {vdd}
vcore     vcore     0         {vcore}
vss       vss       0         0
voff      voff      0         0
iref      vdda      iref      {{ iref_ua }}u
{%- endmacro %}

{%- macro hints(pixels, off="", last_only=false) -%}
* Newton from the zero state does not converge on the whole tile, and
* without hints each operating point ends in gmin stepping. Nodesets at the
* tt operating point let it converge at once.
{%- if off %}
* A pixel that {{ off }} turns OFF is hinted at VOFF instead.
{%- endif %}
.nodeset v(vsource)={{ op_hints.vsource }} v(vcasc)={{ op_hints.vcasc }} v(iref)={{ op_hints.iref }}
{%- for index in range(pixels) %}
{%- set level = "{" ~ op_hints.anode ~ "*(1-" ~ off ~ ")}" if off and (not last_only or loop.last) else op_hints.anode %}
.nodeset v(anode_{{ index }})={{ level }} v(junction_{{ index }})={{ level }}
{%- endfor %}
{%- endmacro %}

{%- macro row_pixel(n) %}
xrow{{ n }}  vdda vcore vss voff vsource vcasc row row_prev col anode{{ n }} led_pixel
vcathode{{ n }}  cathode{{ n }}  0  -2.75
vjunction{{ n }} anode{{ n }}  junction{{ n }}  0
bled{{ n }}  junction{{ n }}  cathode{{ n }}  i = {{ led_is }}*(exp(v(junction{{ n }}, cathode{{ n }})/{{ led_nvt }}) - 1)
cled{{ n }}  anode{{ n }}  cathode{{ n }}  {{ led_c_ff }}f
{%- endmacro %}

{%- macro dut(copied=true) %}
* generator and pixel, with the pixel's line currents sensed at its pins
xbias vdda vcore 0 vcore iref vsource vcasc led_bias
vsense_source vsource pix_vsource 0
vsense_casc   vcasc   pix_vcasc   0
xdut  vdda vcore vss voff pix_vsource pix_vcasc row row_prev col anode led_pixel
{%- if copied %}

* row edge: the same currents drawn {copies} more times from the lines, so
* that the whole row switches with the pixel (0 for the pixel alone)
fcopy_source  vsource 0 vsense_source {copies}
fcopy_casc    vcasc   0 vsense_casc   {copies}
{%- endif %}
{%- endmacro %}

{%- macro rz_dut(copied=true) %}
* generator and cell, with the cell's line currents sensed at its pins
xbias vdda vcore 0 vcore iref vsource vcasc vboost rz_bias
vsense_source vsource pix_vsource 0
vsense_casc   vcasc   pix_vcasc   0
vsense_boost  vboost  pix_vboost  0
xdut  vdda vcore vss voff pix_vsource pix_vcasc pix_vboost row row_prev col force_a force_b
+     anode_a anode_b rz_pixel
{%- if copied %}

* row edge: the same currents drawn {copies} more times from the lines, so
* that the whole row switches with the cell (0 for the cell alone)
fcopy_source  vsource 0 vsense_source {copies}
fcopy_casc    vcasc   0 vsense_casc   {copies}
fcopy_boost   vboost  0 vsense_boost  {copies}
{%- endif %}
{%- endmacro %}

{%- macro rz_leds() %}
{{ led("_a") }}
{{ led("_b") }}
{%- endmacro %}

{%- macro row_cell(n) %}
xrow{{ n }}  vdda vcore vss voff vsource vcasc vboost row row_prev col force_a force_b
+     anode_a{{ n }} anode_b{{ n }} rz_pixel
{{- led("_a" ~ n) }}
{{- led("_b" ~ n) }}
{%- endmacro %}
