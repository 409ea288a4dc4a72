* zi_probe: ports without PININFO
.SUBCKT zi_probe A
.ENDS
