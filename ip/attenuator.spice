* ============================================================================
* attenuator.spice   Linear one-third attenuator of four unit pairs
* ============================================================================

.subckt attenuator VDD VSS INP INN OUTP OUTN NB params: area=50

* input position
xunit_a   VDD  VSS  INP   OUTP  OUTP  NB  unit_pair area={area}
xunit_b   VDD  VSS  INN   OUTN  OUTN  NB  unit_pair area={area}

* feedback position, cross-coupled
xunit_c   VDD  VSS  OUTN  OUTP  OUTP  NB  unit_pair area={area}
xunit_d   VDD  VSS  OUTP  OUTN  OUTN  NB  unit_pair area={area}

.ends attenuator
