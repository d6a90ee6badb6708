* tap_1: no device. It ties the rings to VNW and VPW and closes them; VDD and VSS pass through.
.SUBCKT tap_1 VDD VSS VNW VPW
*.PININFO VDD:B VSS:B VNW:B VPW:B
.ENDS
