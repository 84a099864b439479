* niara_rfterm
* The RF termination, a block of its own so that the single mixer and the quadrature pair
* each hold one: two cores that each carried it would present 50 ohm to the 100 ohm source.
.subckt niara_rfterm VSS RFG_P RFG_N VG_RF
xRRFP RFG_P VG_RF VSS rppd w=10u l=1.65u b=0 ; 50 ohm, half the 100 ohm differential termination; 10 um wide for the RF current
xRRFN RFG_N VG_RF VSS rppd w=10u l=1.65u b=0
xCVGRF VG_RF VSS cap_cmim w=36u l=36u        ; 1.9 pF holds the termination's centre at VG_RF: 34 ohm at 2.44 GHz
.ends niara_rfterm
