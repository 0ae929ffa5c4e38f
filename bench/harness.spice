* ==============================================================================
* harness.spice  sources and loads around the prescaler
* ==============================================================================
* The including deck sets code, codestep, codeinc, tsweep, test, tfall, fin,
* amp, ten and kick. TEST falls at tfall, which a deck sets past its run to
* hold TEST as it is.

* KLU solves the extracted core about a fifth faster than the default sparse
* solver, with the same waveforms within 0.3 mV. A deck that runs .noise must
* not include this file, because KLU breaks .noise.
.option klu

* ------------------------------------------------------------------------------
* Supply, reference and control pins
* ------------------------------------------------------------------------------

VDD    VDD    0      {vdd}
IREF   VDD    IREF   20u

VEN    ENS    0      pwl(0 0 {ten} 0 {ten + 200p} {vdd})
REN    ENS    EN     1k
VTEST  TESTS  0      pwl(0 {test * vdd} {tfall} {test * vdd} {tfall + 200p} 0)
RTEST  TESTS  TEST   1k

* The code steps up by codeinc every codestep from tsweep, up to 31, so a sweep
* runs in one transient. A deck with a fixed code sets codestep past its run.
.func trimbit(n, value) {floor(value / pow(2, n)) - 2 * floor(value / pow(2, n + 1))}
.func codeat(t) {min(code + codeinc * floor(max(t - tsweep, 0) / codestep), 31)}
BTRIM0 TS0    0      V = vdd * trimbit(0, codeat(time))
BTRIM1 TS1    0      V = vdd * trimbit(1, codeat(time))
BTRIM2 TS2    0      V = vdd * trimbit(2, codeat(time))
BTRIM3 TS3    0      V = vdd * trimbit(3, codeat(time))
BTRIM4 TS4    0      V = vdd * trimbit(4, codeat(time))
RTRIM0 TS0    TRIM0  1k
RTRIM1 TS1    TRIM1  1k
RTRIM2 TS2    TRIM2  1k
RTRIM3 TS3    TRIM3  1k
RTRIM4 TS4    TRIM4  1k

* ------------------------------------------------------------------------------
* VCO, 400 mVpp differential EMF behind 50 ohm a side
* ------------------------------------------------------------------------------

VSP    SP     0      sin(0 {amp} {fin} 0 0 0)
VSN    SN     0      sin(0 {amp} {fin} 0 0 180)
RSP    SP     INP    50
RSN    SN     INN    50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XDUT INP INN IREF EN TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK VDD 0 prescaler

* ------------------------------------------------------------------------------
* Self-test clock entry and wire
* ------------------------------------------------------------------------------
* The entry buffer is the kit cell. Its own load, the clock pins of the 2-bit
* stage and the synchronizer, is lumped as their pin capacitance, which halves
* the run time of every bench.

XENTRY CLK    0 0 VDD VDD CLKIN sky130_fd_sc_hd__clkbuf_2
CPINS  CLKIN  0 8f
CWIRE  CLK    0 20f

* ------------------------------------------------------------------------------
* Start-up source
* ------------------------------------------------------------------------------
* A matched ring in ngspice starts only from solver rounding, so a seeded
* random current across cell 1's outputs stands in for its thermal noise for
* the whole run. kick is the rms at a 100 ps step.

IKICK  xdut.xcore.out1p xdut.xcore.out1n trrandom(2 100p 0 {kick} 0)
