headroom case deck
Xdut vcc 0 outnode stack
.end
