* The cells of bench output_buffer
* output_buffer
.subckt output_buffer VDD VSS INP INN OUTP OUTN IB
.ends output_buffer
