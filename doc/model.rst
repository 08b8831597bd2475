Verilog-A model
===============

``model/bias_gen.va`` gives each of the four outputs as a current from VDD into its pin, a
function of temperature, supply and the output's own voltage. It is continuous-time Verilog-A
and OpenVAF compiles it (``make model``) to ``build/model/bias_gen.osdi``, which
``signoff/bias.toml`` loads for every ngspice run through ``[spice] osdi``.

The equations
-------------

The core sets the master sink current, and each slave copies it by its unit ratio:

.. code-block:: text

    imirror = imaster (1 + tc1 dT + tc2 dT^2) (1 + kvdd (VDD - vfit)),  dT = T - tfit
    Ik      = (ratiok imirror + gout (VSDk - vsdfit)) tanh(VSDk / vknee)

VSDk is VDD less output k's voltage. The tanh term is the compliance of the cascoded slave, so
that an output with no headroom carries no current. Its knee, vknee = 50 mV, lies below the
slave's VDSAT and is not fitted. At the slaves' working VSD (0.6 V and above) it is 1 to within
1e-10.

=========  ========================================================  ====================
Parameter  Meaning                                                   Fitted from
=========  ========================================================  ====================
imaster    master sink current at tfit and vfit                      core run
tfit       middle fit temperature, 32.5 C                            fixed
tc1, tc2   first and second order temperature coefficients           core run, 3 temps
vfit       supply of the fit, the corner's                           corner
kvdd       relative change of the core current per volt of supply    core run, 1.62/1.98 V
ratio1-4   output current over master sink current                   mirror run
gout       output conductance of one slave                           mirror run
vsdfit     slave VSD at which the ratios were taken                  mirror run
vknee      compliance knee                                           fixed
=========  ========================================================  ====================

Fit from block runs
-------------------

The ``model`` bench (``model/fit.py``) is one command that simulates blocks, not the whole
generator, at the corner that signoff sets, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.
Where a block is drawn the netlist is its extraction.

- Core run. bias_core loaded by bias_mirror, its next stage, with the sink current read in a 0 V
  probe between them. The output gates sit on VGM and each output feeds a channel replica. The current is taken at -20, 32.5 and 85 C at the corner's supply, then at
  32.5 C at 1.62 and 1.98 V. numpy's polyfit of a quadratic in dT gives imaster, tc1 and tc2, and
  the two supplies give kvdd.
- Mirror run. bias_mirror and bias_filter (bypass off) at 32.5 C, each output into a channel
  replica. The master is fed the core run's sink current at 32.5 C from a current
  source, and the cascode line is held at the core run's VCP through 1 kOhm. The four output
  currents over the master current are the ratios. Raising every output by 0.1 V through its
  probe gives gout.

The bench then writes the model card (``bias_gen.model`` in its run folder) and runs the model
beside the whole transistor generator, each on its own 10 Ohm supply and its own four replicas,
at -20, 0, 27, 60 and 85 C and at 1.62 and 1.98 V and the corner's supply. The temperatures 0
and 60 C lie between the fitted ones. It prints ``iout_error_pct``, the largest relative
difference of an output current over all those points, and every fitted parameter.

Agreement
---------

From ``signoff sim signoff/bias.toml model -j 3 --out build/records/model`` on 2026-12-22, with
bias_core, bias_startup, bias_master and bias_filter extracted and the slaves as schematics.
``make model-runs`` repeats it. These are model figures against transistors.

======  ============  =========  ===========  ============  ========  ===========  ==============
Corner  imaster (uA)  tc1 (ppm)  tc2 (ppm)    kvdd (%/V)    ratio     gout (nS)    Largest diff.
======  ============  =========  ===========  ============  ========  ===========  ==============
tt      10.118        1611       0.435        1.110         1.9989    54.4         0.142%
ss      8.827         1629       0.557        1.215         2.0020    80.1         0.111%
ff      11.976        1607       0.280        1.008         1.9953    44.8         0.171%
fs      8.774         1657       0.945        0.992         1.9800    44.1         0.196%
======  ============  =========  ===========  ============  ========  ===========  ==============

The model_agreement row holds the largest difference to 2%, and the worst is 0.196% at fs, -20 C,
1.62 V. At every corner but ss the worst point is -20 C and 1.62 V, where the linear supply term,
taken at 32.5 C, is furthest from its fit. The ratio falls from 2.002 at ss to 1.980 at fs,
because the master's diode and the slaves sit at different VSD and their channel-length
modulation differs by corner. The four ratios are equal without mismatch.

With mismatch, one sample's fitted model and the whole generator do not describe the same die.
ngspice draws each device instance afresh, so the blocks of the fit and the generator of the
comparison get different draws. In the 300-sample run below the per-sample difference reached
2.07%. The row is judged on the nominal corners only.

Temperature sweep
-----------------

``make temp-sweep`` fits the model at each corner and sweeps it from -20 C to 85 C in 1 C steps
(``model/temp_sweep.py``), each output into a channel replica at the corner's supply. The table
is ``doc/model_temp_sweep.txt`` and the plot ``doc/model_temp_sweep.png``. Run on 2026-12-22
(model):

======  =======  ===================  ===================  =================
Corner  VDD (V)  Output at -20 C      Output at 85 C       Mean slope
======  =======  ===================  ===================  =================
tt      1.80     18.53 uA             21.97 uA             1617 ppm/K
ss      1.62     16.18 uA             19.22 uA             1639 ppm/K
ff      1.98     21.89 uA             25.93 uA             1610 ppm/K
fs      1.62     15.90 uA             18.93 uA             1661 ppm/K
======  =======  ===================  ===================  =================

The current rises with temperature, as a constant-gm core's must: it carries about
1/(mobility RS^2), and the mobility falls with temperature. The outputs are untrimmed, so only their typical
value has a limit.

.. image:: model_temp_sweep.png

Monte Carlo on the model
------------------------

``make model-mc`` takes the model's parameter spread from 300 fixed-seed block mismatch samples
(``signoff sim signoff/bias.toml model --corner tt --samples 300``, on 2026-12-22), then draws the
model 5000 times (seed 20261222) at each corner, at -20, 27 and 85 C, each output into a
replica (``model/model_mc.py``). The draws follow the samples' covariance of imaster, tc1 and the
four ratios, so the master's share of the ratios stays common to the four outputs. The table is
``doc/model_mc.txt`` and the plot ``doc/model_mc.png``.

From the block samples (transistors): imaster sigma 1.47%, tc1 sigma 34 ppm/K, each ratio sigma
0.33%. From the draws (model):

======  ========  ===========  ==========  ==================  ==============  ==================
Corner  Temp (C)  Mean (uA)    Sigma (%)   Range (uA)          I1 - I2 sigma   All pairs sigma
======  ========  ===========  ==========  ==================  ==============  ==================
tt      -20       18.54        1.72        17.31 to 19.73      0.227%          0.260%
tt      27        20.05        1.56        18.83 to 21.20      0.227%          0.260%
tt      85        21.97        1.39        20.75 to 23.07      0.227%          0.260%
ss      -20       16.18        1.72        15.11 to 17.23      0.227%          0.260%
ff      85        25.94        1.39        24.50 to 27.24      0.227%          0.260%
fs      -20       15.90        1.72        14.85 to 16.93      0.227%          0.260%
======  ========  ===========  ==========  ==================  ==============  ==================

Over every corner, temperature and draw the outputs lie between 14.85 and 27.24 uA. The pooled
output-to-output sigma, 0.260%, agrees with the 300-sample transistor mismatch run (0.263%
schematic, 0.304% extracted, ``doc/mismatch.rst``). I1 - I2 alone reads 0.227% because the
block samples happened to give that pair a lower spread (0.230%) than I3 - I4 (0.271%). The
absolute spread narrows with temperature because tc1's spread is absolute and counted from
32.5 C.

.. image:: model_mc.png

Model fault
-----------

``tests/faults/slave_unit_missing.patch`` leaves one of the four units out of every output of
bias_mirror, in its schematic and its layout. Sign-off catches it on ``output_typical``, which
reads about 25% with every output near 15 uA. ``make fault-model`` applies the patch to a copy
and fits the model there (schematics, tt, 2026-12-22). Against ``signoff sim signoff/bias.toml
model --corner tt --schematic`` on the unchanged tree, the fitted ratio falls from 1.999 to 1.5009
at every output and gout from 54.2 to 35.6 nS, and the model still agrees with that generator to
0.12%, since it was fitted from the same faulty blocks.

Not covered
-----------

- The model has no noise, no start-up and no supply current. Start-up and noise are judged on the
  transistors only.
- gout and the ratios are taken at 32.5 C alone, and kvdd at 32.5 C alone.
- The comparison runs at three supplies and five temperatures, not the 1 C grid of the sweep.
