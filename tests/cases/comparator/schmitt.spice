* ============================================================================
* schmitt.spice    ideal Schmitt trigger in place of adsm_comparator
* ============================================================================
* A test input only. The switch closes once INP - INN rises above 9 mV and
* opens once it falls below -7 mV, so the loop is 8 mV wide each side of a
* 1 mV centre. OUTP crosses VDD/2 30 us after a decision to go high and 50 us
* after one to go low, and OUTN 20 us and 40 us after them. The cell draws
* 40 nA from VDD, 12 pA into INP and -7 pA into INN.

.subckt adsm_comparator VDD VSS INP INN IB OUTP OUTN

* decision
VREF  ref   VSS   1
RPULL ref   open  1e6
SDEC  open  VSS   INP INN decide
.model decide sw vt=1m vh=8m ron=1 roff=1e12

* Delay the edges as digital events, which give the outputs time points of
* their own. Each 2 us output edge crosses half-way 1 us after its event.
AOPEN [open]      [opened]   sense
APOS  opened      positive   towardp
ANEG  opened      negative   towardn
AOUT  [positive negative] [pos neg] drive
.model sense   adc_bridge(in_low=0.5 in_high=0.5)
.model towardp d_inverter(rise_delay=29u fall_delay=49u)
.model towardn d_buffer(rise_delay=39u fall_delay=19u)
.model drive   dac_bridge(out_low=0 out_high=1 t_rise=2u t_fall=2u)

* outputs and currents
BOUTP OUTP  VSS   v=v(VDD,VSS)*v(pos)
BOUTN OUTN  VSS   v=v(VDD,VSS)*v(neg)
ISUP  VDD   VSS   40n
IWP   INP   VSS   12p
IWN   INN   VSS   -7p
RIB   IB    VSS   10e6

* Internal nets that the bench prints, held at ground
RGA   GA    VSS   1e9
RGB   GB    VSS   1e9
RNA   NA    VSS   1e9
RPA   PA    VSS   1e9
RDA   DA    VSS   1e9
RDB   DB    VSS   1e9

.ends adsm_comparator
