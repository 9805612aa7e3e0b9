* junction    a cell whose device carries its drawn junctions
.subckt junction d g s b
xm1 d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=2 {{ junction("pfet", 1.0, 0.35, 2, 2) }}
.ends junction
