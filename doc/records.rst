.. written by records/run.py (make records); edit the runner, not this file

Long records on the model
=========================

Some behaviour of BOMAC needs records far longer than a transistor run in CI can afford: distortion over an FFT of 2^16 points, noise down to 0.1 Hz, and hundreds of enable cycles. We run these on the Verilog-A model (doc/model.rst), with the card that the model testbench derives from the extracted core at each locked corner, and check each record once against the transistors in a short run at tt.

Every figure below comes from ``python3 -m records.run --out build/records``, started on 2026-12-25 16:18 UTC, with its run folders under build/records. The model cards come from ``signoff sim signoff/bomac.toml model -j 2 --out build/records/model`` of that run, and the transistor testbenches at tt from ``signoff sim signoff/bomac.toml follower noise --corner tt -j 2 --out build/records/transistors``. The run took 15 min with 2 simulations at a time.

Linearity
---------

The follower testbench's circuit (1 kHz sine from 0.15 V to VDD - 0.65 V through 1 kOhm, 20 pF and 20 kOhm to VDD/2, all of them the kit's parts) runs for 18 ms. The 16 periods after the first 2 ms are interpolated onto 65536 evenly spaced points, so every harmonic falls on its own FFT bin and no window is needed. The deck limits the transient step to 50 ns. THD sums harmonics 2 to 10. The error is the largest difference between out and the source over the same 16 periods, at the simulator's own points.

============  ============  ========  =======  ==========  ==========  ======
Corner        Input (V)     THD (dB)  THD (%)  Error (mV)  Limit (mV)  Result
============  ============  ========  =======  ==========  ==========  ======
tt            0.15 to 0.55  -77.4     0.013    1.00        5           met
ss_1p08V_0C   0.15 to 0.43  -80.6     0.0093   0.79        5           met
ss_1p08V_70C  0.15 to 0.43  -77.7     0.013    1.01        5           met
ff_1p32V_70C  0.15 to 0.67  -68.5     0.038    1.81        5           met
============  ============  ========  =======  ==========  ==========  ======

The source's own THD through the same interpolation and FFT is at most -325 dB, and the largest bin of the output between the harmonics is at most -272 dB below the fundamental, so the interpolation and the FFT add nothing that shows. This does not bound the simulator's own time-step error, which is periodic and would fall on the harmonics.

Noise
-----

The model has no noise of its own, so the record puts the transistors' input noise in series with its input. At each corner, .noise of the transistors (the noise testbench's circuit, 20 pF, swept from 0.1 Hz to 200 kHz, records/noise_transistors.sp) gives the input-referred density, and a white part plus a 1/f part is fitted to it from 0.1 Hz to 100 kHz.

ngspice's trnoise source gives a different sequence on every run here, whatever rndseed, setseed or the seed option say, and trrandom, which does follow the seed option, has no 1/f part, so the record uses neither. The runner draws the noise itself with numpy's generator from a fixed seed, shapes it to the fit by FFT, and feeds it to the model through an XSPICE filesource as samples 1 us apart joined by straight lines. The joining filters the density by sinc⁴, which the runner undoes before writing the file. The record is 20 s long after 10 ms, with a transient step of 1 us and trapezoidal integration.

The output density is estimated by Welch's method with 10 s segments (Hann window, 50 % overlap, a straight line removed from each), so its lowest bin is at 0.1 Hz. Each figure below is the mean over the bins within half an octave of the frequency of the record's ratio to the .noise output density, and the table gives the record's density as that ratio times the .noise figure. With few bins, as at 0.1 Hz and 1 Hz, the mean scatters by one to a few dB from one seed to another.

============  ===============  =====================  ============  ==============  ========  =======
Corner        White (nV/rtHz)  1/f at 1 Hz (nV/rtHz)  Corner (kHz)  Fit error (dB)  Worst at  Run (s)
============  ===============  =====================  ============  ==============  ========  =======
tt            86.2             6742                   6.12          1.24            100 kHz   262
ss_1p08V_0C   80.2             6631                   6.83          1.30            100 kHz   264
ss_1p08V_70C  102.4            7565                   5.46          1.78            100 kHz   262
ff_1p32V_70C  102.1            8261                   6.55          1.12            100 kHz   262
============  ===============  =====================  ============  ==============  ========  =======

The fit error is the largest difference between the fit and the .noise input density over the fitted band. Run is the wall time of the model's record, the writing of its input file included.

============  =========  ================  ================  ===============  =========  ========  =========  ===============
Corner        Frequency  .noise (nV/rtHz)  Record (nV/rtHz)  Difference (dB)  Draw (dB)  Fit (dB)  Rest (dB)  Bins x segments
============  =========  ================  ================  ===============  =========  ========  =========  ===============
tt            0.1 Hz     21402.7           13294.3           -4.14            -4.10      -0.03     +0.00      1 x 3
tt            1 Hz       6768.6            6996.3            +0.29            +0.32      -0.03     +0.00      7 x 3
tt            1 kHz      229.0             229.8             +0.03            -0.01      +0.04     -0.00      7071 x 3
tt            10 kHz     106.4             109.3             +0.24            +0.00      +0.24     -0.01      70711 x 3
tt            100 kHz    98.6              77.7              -2.07            -0.00      -1.38     -0.69      707107 x 3
ss_1p08V_0C   0.1 Hz     21057.0           21416.1           +0.15            +0.18      -0.04     +0.00      1 x 3
ss_1p08V_0C   1 Hz       6659.2            7263.7            +0.75            +0.79      -0.04     +0.00      7 x 3
ss_1p08V_0C   1 kHz      223.6             223.4             -0.01            -0.05      +0.04     +0.00      7071 x 3
ss_1p08V_0C   10 kHz     101.0             103.8             +0.24            -0.01      +0.26     -0.01      70711 x 3
ss_1p08V_0C   100 kHz    92.5              72.7              -2.09            -0.00      -1.44     -0.65      707107 x 3
ss_1p08V_70C  0.1 Hz     24050.4           16992.5           -3.02            -2.97      -0.05     -0.00      1 x 3
ss_1p08V_70C  1 Hz       7605.9            7139.6            -0.55            -0.50      -0.05     -0.00      7 x 3
ss_1p08V_70C  1 kHz      258.5             259.1             +0.02            -0.04      +0.06     -0.00      7071 x 3
ss_1p08V_70C  10 kHz     122.5             127.2             +0.33            +0.01      +0.33     -0.01      70711 x 3
ss_1p08V_70C  100 kHz    121.1             90.0              -2.58            +0.01      -1.94     -0.65      707107 x 3
ff_1p32V_70C  0.1 Hz     26207.7           26225.6           +0.01            +0.04      -0.03     +0.00      1 x 3
ff_1p32V_70C  1 Hz       8288.1            9765.8            +1.43            +1.46      -0.03     +0.00      7 x 3
ff_1p32V_70C  1 kHz      279.4             281.7             +0.07            +0.04      +0.03     +0.00      7071 x 3
ff_1p32V_70C  10 kHz     127.9             131.0             +0.20            -0.01      +0.22     -0.01      70711 x 3
ff_1p32V_70C  100 kHz    115.2             91.9              -1.96            +0.00      -1.25     -0.71      707107 x 3
============  =========  ================  ================  ===============  =========  ========  =========  ===============

The difference splits into three parts, each a mean over the same bins. Draw is the noise that went in (the spectrum of the samples times sinc⁴) against the fit, so it is the scatter of this one draw. Fit is the fit against the .noise input density. Rest is what remains, the model's closed-loop response against the transistors' and the interpolation of the output onto the 1 us grid. From the records' own time points, that interpolation lowers the density by 0.41 to 0.43 dB at 100 kHz and by at most 0.004 dB at 10 kHz.

At tt the noise testbench gives 229.0 nV/rtHz at 1 kHz, and the wide sweep that the fit uses gives 229.0 nV/rtHz. The record is a comparison with .noise and has no limit of its own. The stretch limit on input noise at 1 kHz is judged on .noise by the sign-off run.

Enable cycles and input steps
-----------------------------

The follower with 20 pF runs through 500 enable cycles at each corner, from a schedule drawn with the seed 7 (records/cycles.sp, the schedule written beside it by the runner). The first cycle is the wake-up testbench's case, from 0 V to 0.4 V. Every later cycle powers down for a time between 2 us and 200 us (uniform on a log scale), moves the input to a new level halfway through while the output floats, and wakes with the output where it was left. One to three input steps follow each wake. Every level lies between 0.15 V and VDD - 0.65 V, and each wake and step is held for 30 us.

A wake-up is timed from en crossing VDD/2 to the output entering, for good, a band of 4 mV around the input, the band of the wake-up limit (1 % of 0.4 V), and counts as a miss above 20 us. The specification has no settling row for input steps, so a step counts as a miss when the output is not within 5 mV of its input, the follower error limit, by the next step. The step column gives the longest time to enter that band for good.

============  =====  ===============  ==========  =====  ===============  =========  ======
Corner        Wakes  Worst wake (us)  Over 20 us  Steps  Worst step (us)  Unsettled  Result
============  =====  ===============  ==========  =====  ===============  =========  ======
tt            500    7.04             0           1014   4.41             0          met
ss_1p08V_0C   500    7.85             0           1014   3.54             0          met
ss_1p08V_70C  500    8.09             0           1014   3.99             0          met
ff_1p32V_70C  500    7.30             0           1014   5.33             0          met
============  =====  ===============  ==========  =====  ===============  =========  ======

Against the transistors
-----------------------

Each record is checked once at tt against the extracted core in a run short enough for the transistors.

The follower testbench's three periods, run by signoff on the transistors and through the same deck on the model, are read over the third period (the testbench's error, and THD of that one period on 4096 points).

==========  ===========  =====  ==========
Figure      Transistors  Model  Difference
==========  ===========  =====  ==========
Error (mV)  1.197        1.001  -0.197
THD (dB)    -81.3        -77.4  +3.9
==========  ===========  =====  ==========

The model's harmonics lie 3.9 dB above the transistors', so the THD of the long records is pessimistic by about as much, and its error is 0.20 mV lower than the transistors'.

The model's THD over the long record is -77.4 dB, against -77.4 dB over the one period, and the source's own THD over one period is -232 dB at most.

The noise record is itself compared with the transistors' .noise above; at tt and 1 kHz the two differ by +0.03 dB.

The first 8 cycles of the tt schedule run on both, event by event (times in us, from the enable edge for a wake and from the input edge for a step; none means the output was outside its band at the end of the window):

=====  =====  ========  =========  ===========  =====  ==========
Cycle  Event  Off (us)  Level (V)  Transistors  Model  Difference
=====  =====  ========  =========  ===========  =====  ==========
0      wake   5.0       0.400      7.09         7.04   -0.05
0      step             0.509      1.85         1.84   -0.01
0      step             0.460      1.13         1.21   +0.08
0      step             0.240      2.60         2.83   +0.23
1      wake   8.0       0.499      5.78         5.65   -0.13
1      step             0.152      3.63         3.97   +0.34
1      step             0.478      3.72         3.86   +0.14
2      wake   78.6      0.337      5.97         4.35   -1.62
2      step             0.261      1.39         1.51   +0.12
2      step             0.252      0.34         0.39   +0.06
2      step             0.328      1.53         1.51   -0.01
3      wake   20.4      0.371      4.57         3.02   -1.54
3      step             0.548      2.45         2.48   +0.02
4      wake   77.0      0.399      6.04         4.43   -1.61
4      step             0.236      2.13         2.31   +0.19
4      step             0.214      0.72         0.79   +0.07
5      wake   33.6      0.168      5.20         3.13   -2.07
5      step             0.164      0.00         0.00   +0.00
5      step             0.356      2.54         2.61   +0.07
5      step             0.336      0.67         0.73   +0.07
6      wake   136.6     0.402      4.50         3.37   -1.12
6      step             0.349      1.17         1.26   +0.09
6      step             0.249      1.60         1.74   +0.14
7      wake   2.1       0.227      5.00         2.51   -2.49
7      step             0.427      2.62         2.69   +0.06
7      step             0.230      2.41         2.62   +0.21
=====  =====  ========  =========  ===========  =====  ==========

Off is the power-down before a wake, and the first cycle's is the time from the start of the run with the output at 0 V. The model's wake-ups differ from the transistors' by -2.49 to -0.05 us and its steps by -0.01 to +0.34 us. Where the model wakes sooner, the enable-cycle record above is optimistic by as much.

Failures
--------

Every record ran, and none missed a limit.
