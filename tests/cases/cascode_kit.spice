* The cascode cells in the form the library emits, kit devices at nf=1, until the cells
* are merged. Two dummies of each row's unit, all terminals on B, stand in for the drawn
* cells' dummies, whose count the layout sets.

.subckt cascode_s D G X S B
Xupper_0 D G X B sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 nf=1
Xupper_1 D G X B sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 nf=1
Xupper_2 D G X B sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 nf=1
Xlower_0 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_1 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_2 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_3 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_4 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_5 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_6 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_7 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_8 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_9 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_10 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_11 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_12 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xlower_13 X G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xdummy_upper_0 B B B B sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 nf=1
Xdummy_upper_1 B B B B sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 nf=1
Xdummy_lower_0 B B B B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
Xdummy_lower_1 B B B B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
.ends cascode_s

.subckt cascode_m D G X S B
Xupper_0 D G X B sky130_fd_pr__nfet_01v8_lvt w=11 l=1 nf=1
Xupper_1 D G X B sky130_fd_pr__nfet_01v8_lvt w=11 l=1 nf=1
Xupper_2 D G X B sky130_fd_pr__nfet_01v8_lvt w=11 l=1 nf=1
Xlower_0 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_1 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_2 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_3 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_4 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_5 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_6 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_7 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_8 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_9 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_10 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_11 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_12 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_13 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xdummy_upper_0 B B B B sky130_fd_pr__nfet_01v8_lvt w=11 l=1 nf=1
Xdummy_upper_1 B B B B sky130_fd_pr__nfet_01v8_lvt w=11 l=1 nf=1
Xdummy_lower_0 B B B B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xdummy_lower_1 B B B B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
.ends cascode_m

.subckt cascode_l D G X S B
Xupper_0 D G X B sky130_fd_pr__nfet_01v8_lvt w=22 l=2 nf=1
Xupper_1 D G X B sky130_fd_pr__nfet_01v8_lvt w=22 l=2 nf=1
Xupper_2 D G X B sky130_fd_pr__nfet_01v8_lvt w=22 l=2 nf=1
Xlower_0 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_1 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_2 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_3 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_4 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_5 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_6 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_7 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_8 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_9 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_10 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_11 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_12 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xlower_13 X G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xdummy_upper_0 B B B B sky130_fd_pr__nfet_01v8_lvt w=22 l=2 nf=1
Xdummy_upper_1 B B B B sky130_fd_pr__nfet_01v8_lvt w=22 l=2 nf=1
Xdummy_lower_0 B B B B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
Xdummy_lower_1 B B B B sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
.ends cascode_l
