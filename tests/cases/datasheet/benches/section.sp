* section
.include ../cells/pa_section.spice
.end
