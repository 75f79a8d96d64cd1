* other.lib.spice : a section reached through .lib
.lib inner
.param inner_factor=2
.include inner.spice
.endl inner
