# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Wide single-finger switches conduct half as well as expected

The 20/40 um input transmission gate at L = 0.3 um measured 2.2 kohm worst case over the rail at ss_cold in the tgate bench, no better than a 5/10 um gate. The same widths split into 4 and 8 fingers gave 470 ohm. The fix is the ngn and ngp parameters of tgate, with fingers of about 5 um.

## Clock generator phases far too slow at first

The first clkgen used six inverters of L = 1 um for clkd and six more for the start of p1r, and two inverters in the non-overlap feedback. clkd came 3.4 ns after the clock, p1r started 6.8 ns after it (leaving 2 ns of reset at ss_hot) and the non-overlap was 0.95 ns at ss. The chains were cut to four and two long stages, the feedback now comes straight from the late phases, and the late-phase driver is a single stage. clkd is now 2.4 to 3.3 ns, p1r starts 3.8 to 5.3 ns after the clock and the non-overlap is 0.54 ns at tt and 0.78 ns at ss.

## vlnggen writes a hidden library for SystemVerilog sources

`ngspice vlnggen` names its library after the first `.v` argument, so with only `.sv` sources it wrote `.so` into the working folder. The Makefile runs it in build/vlnggen on a `dwa_cosim.v` link to the wrapper and moves the library into build/.

## Interpolated measures never equal an integer code

The cosim smoke test compared codes read back with `meas ... find ... at=` exactly, and 511 came back as 511.00000000000006. Codes are now compared to within half a step, and every result is preset to -1 so that a failed measure counts as an error.

## Hann window on a non-coherent tone

sndr.py read 34 dB on a non-coherent tone whose true SNDR was 60 dB, because of the Hann window's sidelobes. Hann with one leakage bin is kept for the coherent loop_sine record only, and the tests say so.

## Bubble generator made valid codes

The DWA bench's first bubble generator cleared the top one of a thermometer code, which gives a lower valid code rather than a bubble. It now sets a one above the edge or clears a zero below it.
