* stands for a kit model file, which the parser must skip
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
