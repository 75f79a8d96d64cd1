# ==========================================================================
# extract.tcl : Magic extraction of {{ cell }}, written by scout_pixel extract
# ==========================================================================

crashbackups stop
drc off
gds readonly true
gds read {{ gds }}
load {{ cell }}

# Extracted whole: through the hierarchy Magic lost about a quarter of the
# generator's wiring capacitance (4661 fF against 6372 fF flat).
flatten {{ cell }}_flat
load {{ cell }}_flat
cellname delete {{ cell }}
cellname rename {{ cell }}_flat {{ cell }}
select top cell
expand

# capacitance only, the same rules as signoff's extraction
extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
{%- if merge %}

# parallel fingers and capacitor units into one instance each
ext2spice merge conservative
{%- endif %}
ext2spice -o {{ netlist }}
quit -noprompt
