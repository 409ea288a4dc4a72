* zi_probe: direction letter X
.SUBCKT zi_probe A
*.PININFO A:X
.ENDS
