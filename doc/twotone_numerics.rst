Two-tone time step and span
===========================

The twotone and dsgain testbenches read IIP3 from one long transient over whole periods of the
40 MHz tone spacing, and they take most of the CPU time of a sign-off run. The settings below
were run on one frozen copy of the circuits at tt and ss_cold, and IIP3 was read with the same
measurement as the post scripts. A setting agrees when every figure lies within
0.2 dB of the reference, which is the deck as it stood before this study (gear with a
maximum step of 10 ps, 350 ns, and a window from 250 to 350 ns). CPU time is ngspice's total
analysis time of one run. It varies by about a fifth from run to run on a shared machine, so the
count of accepted time points ranks the settings.

The testbenches use the setting 25p_175n_trap_reltol1e-4, the cheapest one that agrees at both corners: trap
with a maximum step of 25 ps, reltol, vntol and abstol of 1e-4, 1n, 1e-13, a
transient of 175 ns and IIP3 read from 125 to 175 ns.
If you move the window, pass it to the post scripts as ``--start-ns`` and ``--stop-ns`` in the
sign-off configuration.

With gear the figures drift as the maximum step grows, as expected of its numerical damping,
while trap holds them to a coarser step. Where the truncation check cuts some of the steps, the
time grid turns uneven and IM3 rises far above its true level. Such a run shows a change of
several dB together with more time points than the span divided by the step.

IIP3 of the twotone testbench
-----------------------------

========================  =========  =========  ===========  ======  =====================  ========  ===========  =============  ===========  ======  ==========  ===============
Setting                   Step (ps)  Stop (ns)  Window (ns)  Method  reltol, vntol, abstol  tt (dBm)  Change (dB)  ss_cold (dBm)  Change (dB)  Points  CPU tt (s)  CPU ss_cold (s)
========================  =========  =========  ===========  ======  =====================  ========  ===========  =============  ===========  ======  ==========  ===============
reference                 10         350        250 to 350   gear    1e-5, 1n, 1e-13        18.60     0.00         13.78          0.00         35008   78          77
5p_350n                   5          350        250 to 350   gear    1e-5, 1n, 1e-13        18.58     0.02         13.84          0.07         70008   152         154
10p_250n                  10         250        150 to 250   gear    1e-5, 1n, 1e-13        18.58     0.02         13.78          0.01         25008   54          56
10p_225n                  10         225        175 to 225   gear    1e-5, 1n, 1e-13        18.59     0.02         13.78          0.01         22508   49          51
10p_200n                  10         200        150 to 200   gear    1e-5, 1n, 1e-13        18.57     0.03         13.79          0.01         20008   48          49
10p_250n_reltol1e-4       10         250        150 to 250   gear    1e-4, 1n, 1e-13        18.58     0.02         13.78          0.01         25008   62          62
12.5p_250n                12.5       250        150 to 250   gear    1e-5, 1n, 1e-13        18.60     0.00         13.73          0.04         20008   54          47
15p_250n                  15         250        150 to 250   gear    1e-5, 1n, 1e-13        18.62     0.02         13.68          0.10         16675   39          39
15p_250n_reltol1e-4       15         250        150 to 250   gear    1e-4, 1n, 1e-13        18.62     0.02         13.68          0.10         16675   38          38
20p_250n                  20         250        150 to 250   gear    1e-5, 1n, 1e-13        18.68     0.08         13.53          0.25         12509   28          32
20p_250n_reltol1e-4       20         250        150 to 250   gear    1e-4, 1n, 1e-13        18.68     0.08         13.53          0.24         12508   30          30
25p_250n                  25         250        150 to 250   gear    1e-5, 1n, 1e-13        14.03     4.57         6.13           7.64         10017   24          25
25p_250n_reltol1e-4       25         250        150 to 250   gear    1e-4, 1n, 1e-13        18.76     0.16         13.35          0.42         10008   22          23
25p_250n_vntol1u          25         250        150 to 250   gear    1e-5, 1u, 1e-12        14.03     4.57         6.13           7.64         10017   24          24
25p_225n                  25         225        175 to 225   gear    1e-5, 1n, 1e-13        14.04     4.56         6.13           7.65         9016    21          22
50p_250n                  50         250        150 to 250   gear    1e-5, 1n, 1e-13        -5.47     24.07        -6.09          19.87        7661    22          20
20p_250n_trap             20         250        150 to 250   trap    1e-5, 1n, 1e-13        18.58     0.02         13.78          0.01         12508   29          29
25p_250n_trap             25         250        150 to 250   trap    1e-5, 1n, 1e-13        18.60     0.00         13.73          0.04         10009   22          23
25p_250n_trap_reltol1e-4  25         250        150 to 250   trap    1e-4, 1n, 1e-13        18.59     0.01         13.73          0.04         10008   21          21
25p_225n_trap             25         225        175 to 225   trap    1e-5, 1n, 1e-13        18.60     0.00         13.73          0.04         9009    19          19
25p_200n_trap             25         200        150 to 200   trap    1e-5, 1n, 1e-13        18.59     0.01         13.74          0.04         8009    16          18
25p_200n_trap_reltol1e-4  25         200        150 to 200   trap    1e-4, 1n, 1e-13        18.58     0.02         13.74          0.04         8008    17          17
25p_175n_trap_reltol1e-4  25         175        125 to 175   trap    1e-4, 1n, 1e-13        18.57     0.04         13.74          0.03         7008    15          15
31.25p_250n_trap          31.25      250        150 to 250   trap    1e-5, 1n, 1e-13        18.62     0.02         13.59          0.19         8009    17          17
40p_250n_trap             40         250        150 to 250   trap    1e-5, 1n, 1e-13        4.39      14.21        1.85           11.93        6432    14          15
50p_250n_trap             50         250        150 to 250   trap    1e-5, 1n, 1e-13        -0.98     19.58        -1.74          15.52        5816    13          14
========================  =========  =========  ===========  ======  =====================  ========  ===========  =============  ===========  ======  ==========  ===============

Settling of the bias
--------------------

The tones start at 0 ns, and the gate feeds of the main and auxiliary gates (84 ns and 42 ns)
set how long the bias takes to settle under them. The same runs read over other windows show
how far IIP3 still moves late in the run.

========================  ===========  =============  ==================
Setting                   Window (ns)  IIP3 tt (dBm)  IIP3 ss_cold (dBm)
========================  ===========  =============  ==================
reference                 250 to 350   18.600         13.776
reference                 100 to 150   18.528         13.802
reference                 125 to 175   18.557         13.792
reference                 150 to 200   18.574         13.786
reference                 150 to 250   18.583         13.783
reference                 175 to 225   18.585         13.782
reference                 300 to 350   18.602         13.775
25p_175n_trap_reltol1e-4  125 to 175   18.565         13.744
25p_175n_trap_reltol1e-4  150 to 175   18.577         13.740
========================  ===========  =============  ==================

Figures of the dsgain testbench
-------------------------------

========================  =======  ===========  ========  =========  =========  =================  =======
Setting                   Corner   Window (ns)  On (dBm)  Off (dBm)  Gain (dB)  Worst change (dB)  CPU (s)
========================  =======  ===========  ========  =========  =========  =================  =======
reference                 tt       250 to 350   18.60     11.39      7.21       0.00               171
reference                 ss_cold  250 to 350   13.78     8.40       5.38       0.00               166
5p_350n                   tt       250 to 350   18.58     11.40      7.17       0.04               358
5p_350n                   ss_cold  250 to 350   13.84     8.42       5.42       0.07               398
10p_250n                  tt       150 to 250   18.58     11.39      7.19       0.02               133
10p_250n                  ss_cold  150 to 250   13.78     8.40       5.39       0.01               140
10p_225n                  tt       175 to 225   18.59     11.39      7.20       0.02               128
10p_225n                  ss_cold  175 to 225   13.78     8.40       5.39       0.01               132
10p_200n                  tt       150 to 200   18.57     11.39      7.18       0.03               117
10p_200n                  ss_cold  150 to 200   13.79     8.40       5.39       0.01               103
10p_250n_reltol1e-4       tt       150 to 250   18.58     11.39      7.19       0.02               123
10p_250n_reltol1e-4       ss_cold  150 to 250   13.78     8.40       5.39       0.01               119
12.5p_250n                tt       150 to 250   18.60     11.38      7.22       0.01               94
12.5p_250n                ss_cold  150 to 250   13.73     8.38       5.36       0.04               95
15p_250n                  tt       150 to 250   18.62     11.37      7.26       0.05               82
15p_250n                  ss_cold  150 to 250   13.68     8.35       5.32       0.10               84
15p_250n_reltol1e-4       tt       150 to 250   18.62     11.37      7.25       0.04               93
15p_250n_reltol1e-4       ss_cold  150 to 250   13.68     8.35       5.32       0.10               84
20p_250n_trap             tt       150 to 250   18.58     11.39      7.19       0.02               74
20p_250n_trap             ss_cold  150 to 250   13.78     8.40       5.39       0.01               72
25p_250n_trap             tt       150 to 250   18.60     11.38      7.22       0.01               63
25p_250n_trap             ss_cold  150 to 250   13.73     8.38       5.36       0.04               58
25p_250n_trap_reltol1e-4  tt       150 to 250   18.59     11.38      7.21       0.01               59
25p_250n_trap_reltol1e-4  ss_cold  150 to 250   13.73     8.38       5.36       0.04               55
25p_225n_trap             tt       175 to 225   18.60     11.38      7.22       0.01               49
25p_225n_trap             ss_cold  175 to 225   13.73     8.38       5.36       0.04               48
25p_200n_trap             tt       150 to 200   18.59     11.38      7.21       0.01               40
25p_200n_trap             ss_cold  150 to 200   13.74     8.38       5.36       0.04               50
25p_200n_trap_reltol1e-4  tt       150 to 200   18.58     11.38      7.20       0.02               45
25p_200n_trap_reltol1e-4  ss_cold  150 to 200   13.74     8.38       5.36       0.04               44
25p_175n_trap_reltol1e-4  tt       125 to 175   18.57     11.38      7.19       0.04               38
25p_175n_trap_reltol1e-4  ss_cold  125 to 175   13.74     8.38       5.37       0.03               39
31.25p_250n_trap          tt       150 to 250   18.62     11.36      7.25       0.05               44
31.25p_250n_trap          ss_cold  150 to 250   13.59     8.35       5.23       0.19               47
========================  =======  ===========  ========  =========  =========  =================  =======

Other corners and mismatch samples
----------------------------------

========================  =========  ==============  ==========  =================  =======
Setting                   Testbench  Corner          IIP3 (dBm)  Worst change (dB)  CPU (s)
========================  =========  ==============  ==========  =================  =======
reference                 twotone    ss_hot          12.58       0.00               97
reference                 twotone    ff_cold         20.80       0.00               96
reference                 twotone    ff_hot          13.02       0.00               94
reference                 twotone    tt seed 1       17.68       0.00               96
reference                 twotone    tt seed 2       18.51       0.00               100
reference                 twotone    ss_cold seed 1  16.20       0.00               100
reference                 twotone    ss_cold seed 2  13.60       0.00               98
25p_175n_trap_reltol1e-4  twotone    ss_hot          12.57       0.01               17
25p_175n_trap_reltol1e-4  twotone    ff_cold         20.84       0.04               16
25p_175n_trap_reltol1e-4  twotone    ff_hot          13.01       0.01               16
25p_175n_trap_reltol1e-4  twotone    tt seed 1       17.67       0.01               20
25p_175n_trap_reltol1e-4  twotone    tt seed 2       18.48       0.03               22
25p_175n_trap_reltol1e-4  twotone    ss_cold seed 1  16.15       0.05               20
25p_175n_trap_reltol1e-4  twotone    ss_cold seed 2  13.57       0.03               20
========================  =========  ==============  ==========  =================  =======

The CSV beside this page holds every row, and was generated by ``python3 -m tinsel.numerics --jobs 3``.
