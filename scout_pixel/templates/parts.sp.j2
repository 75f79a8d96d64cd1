{#- ======================================================================== #}
{#- parts.sp.j2 : pieces shared by the transient benches                     #}
{#- ======================================================================== #}

{%- macro led() %}
* LED: six junctions with their capacitance, cathode at -2.75 V
vcathode  cathode   0         -2.75
vjunction anode     junction  0
bled      junction  cathode   i = {{ led_is }}*(exp(v(junction, cathode)/{{ led_nvt }}) - 1)
cled      anode     cathode   {{ led_c_ff }}f
{%- endmacro %}

{%- macro supplies() %}
* supplies and reference, generator enabled
vdda      vdda      0         {vdd}
vcore     vcore     0         {vcore}
vss       vss       0         0
voff      voff      0         0
iref      vdda      iref      {{ iref_ua }}u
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
