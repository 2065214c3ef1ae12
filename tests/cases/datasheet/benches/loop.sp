* loop
.include ../cells/lo_buffer.spice
.end
