* The cells of bench bias_tree
* bias_tree
.subckt bias_tree VDD VSS IREF IB1 IB2 IB3 IB4 IBUF PCAS
.ends bias_tree
