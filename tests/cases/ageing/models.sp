* level-1 observers of the ideal flops, without gate or junction capacitance
.model case_nmos nmos level=1 vto=0.4 kp=200u
.model case_pmos pmos level=1 vto=-0.4 kp=80u
