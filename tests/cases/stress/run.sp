* stress test deck
Vcc vcc 0 3.3
Xdut vcc in out top
.end
