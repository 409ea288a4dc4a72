* zi_probe: one input on Metal1
.SUBCKT zi_probe A
*.PININFO A:I
.ENDS
