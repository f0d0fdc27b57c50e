* level-1 devices for case netlists
.model case_nmos nmos level=1 vto=0.4 kp=200u lambda=0.05
.model case_pmos pmos level=1 vto=-0.4 kp=80u lambda=0.05
