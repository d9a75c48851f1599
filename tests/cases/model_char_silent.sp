a deck that prints no figure

v1 in 0 1
r1 in 0 1k

.control
op
.endc

.end
