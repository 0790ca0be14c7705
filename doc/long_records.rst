.. ----------------------------------------------------------------------------
.. long_records.rst    Long records and SAR linearity on the model
.. ----------------------------------------------------------------------------

==================================
Turvel long records and linearity
==================================

1 Long records
==============

The long records run the driver with the op-amp replaced by its Verilog-A
model, fitted at the same corner by the model bench, while bias_ref, feedback,
the reservoir and the sampler stay transistors. Each record holds M = 4096
held samples of J = 127 cycles at 100 kS/s (3.101 kHz), after 20 clock
periods, at 1.6 Vpp (gain 8) or 1.2 Vpp (gain 2). The figures come from the
same measurement code as the sign-off benches, with THD over harmonics 2 to
10. The records are made outside CI by the command below, which first runs
the model bench at each corner (``make fits``) and then the six records at
once, one ngspice thread each.

::

    make long

The records below were made before Riso was raised from 2 kohm to 6.5 kohm
(design notes, section 1.11) and have not been made again since, nor after
the quieter op-amp brought Riso down to 4.2 kohm (section 1.14). The
128-sample THD of the held samples did not move with either change
(-84.0 dBc at fast in all three).

1.1 Results
-----------

The table gives the figures of the held samples from the run of ``make long``
on d6c8ef5, the revision that drew the macro, whose circuits and benches stayed
unchanged up to 866e3c9. Every cell is drawn there, and bias_ref,
feedback, the reservoir and the sampler are simulated from their extraction
with capacitance. The source is the model with the extracted transistor cells.
The THD of res at the sampling instants and the CPU time of each record are
given as well. All six records completed.

.. list-table::
   :header-rows: 1
   :widths: 10 8 14 14 14 10 16 14

   * - Corner
     - Gain
     - THD (dBc)
     - SINAD (dB)
     - SFDR (dB)
     - ENOB
     - res THD (dBc)
     - CPU (s)
   * - tt
     - 8
     - -89.2
     - 89.1
     - 93.2
     - 14.51
     - -119.3
     - 3361
   * - tt
     - 2
     - -87.5
     - 87.5
     - 89.4
     - 14.24
     - -118.3
     - 3392
   * - slow
     - 8
     - -90.5
     - 90.5
     - 92.0
     - 14.74
     - -120.3
     - 4082
   * - slow
     - 2
     - -92.7
     - 92.7
     - 93.7
     - 15.10
     - -116.6
     - 4082
   * - fast
     - 8
     - -84.0
     - 84.0
     - 86.1
     - 13.66
     - -116.9
     - 3407
   * - fast
     - 2
     - -82.7
     - 82.7
     - 84.0
     - 13.45
     - -118.8
     - 3377

At gain 8 the held-sample THD is within 0.4 dB of the model bench's
128-sample records of the same run at tt and fast (-88.8 dBc and -83.9 dBc)
and 3.7 dB lower at slow (-86.8 dBc), where the tone of the long record is at
3.101 kHz rather than 5.469 kHz. SINAD equals the magnitude of THD to 0.1 dB,
because the transient has no noise and the distortion is the whole residual,
so SINAD and ENOB here are distortion alone.
The res THD agrees with the model's 128-sample records (-116.9 dBc to
-119.4 dBc at gain 8). Each record took 3361 s to 4082 s of CPU, about twice
the time of the revision that added the model, because the leaves are now
extracted and the six records shared the 8 cores with other runs. The six
records took 68 minutes of wall time.

1.2 Revision that added the model
---------------------------------

The first complete run, on 1ad2392, the revision that added the model, simulated
bias_ref, feedback and the sampler from their schematics and the core from its
extraction. It gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 10 8 14 14 14 10 16 14

   * - Corner
     - Gain
     - THD (dBc)
     - SINAD (dB)
     - SFDR (dB)
     - ENOB
     - res THD (dBc)
     - CPU (s)
   * - tt
     - 8
     - -87.2
     - 87.2
     - 91.3
     - 14.19
     - -119.2
     - 1630
   * - tt
     - 2
     - -85.3
     - 85.3
     - 87.3
     - 13.88
     - -115.7
     - 1619
   * - slow
     - 8
     - -88.6
     - 88.6
     - 90.3
     - 14.43
     - -119.9
     - 1627
   * - slow
     - 2
     - -92.3
     - 92.3
     - 93.8
     - 15.03
     - -113.7
     - 1622
   * - fast
     - 8
     - -83.2
     - 83.2
     - 86.3
     - 13.53
     - -117.1
     - 1636
   * - fast
     - 2
     - -81.4
     - 81.4
     - 83.0
     - 13.23
     - -116.4
     - 1635

Its held-sample THD at gain 8 was within 0.2 dB of the model bench's
128-sample records of its revision at tt and fast. The held-sample THD of
the sign-off run of baef33a was 0.8 dB to 2.0 dB lower at gain 8.

1.3 First run
-------------

The first run of ``make long``, made on the working tree before 1ad2392 was
committed, read each sample at a time passed to ngspice as
text, which keeps six digits and puts the samples up to 50 ns off beyond
10 ms. Its held-sample figures are unaffected, because a held sample is flat
for 7.5 us, and they equal the table above within 0.1 dB. Its res figures
were wrong, at -79.1 dBc to -82.6 dBc, because res moves by up to 0.55 mV in
50 ns at the peak slope. The record now reads each sample by index from a
10 ns grid (design notes, section 2.6), and the tables above are from runs
after that change.

2 SAR linearity
===============

The sine-wave histogram test of a behavioural 12-bit SAR behind the driver
runs in Python on a static map of the driver, because a 12-bit histogram
needs far more samples than a transient can give. The map is the Chebyshev
series of the offset, the fundamental and the in-phase harmonics 2 to 10 of a
held record at gain 8 (J = 7, M = 128), taken from the model bench's model and
transistor records at each corner. The SAR spans 0.45 V to 1.95 V with a
seeded mismatch of 1 % per unit capacitor, so the 0.4 V to 2.0 V held swing
overdrives both ends. The histogram record holds M = 2^22 samples of
J = 1021 cycles, which bounds every INL and DNL figure within 0.005 LSB for
a noise-free drive. INL is terminal-based. The test is made outside CI by the
command below.

::

    make histogram

2.1 Results
-----------

The table gives the worst INL and DNL of the driver and SAR together, the
worst INL of the SAR alone behind an ideal driver, and the worst INL that the
driver adds, on the records of the model bench runs that ``make long`` made
on d6c8ef5, the revision that drew the macro, where the transistor maps come from the
extracted cells. One LSB is 366 uV.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Map from
     - INL (LSB)
     - DNL (LSB)
     - SAR alone INL (LSB)
     - Driver INL (LSB)
   * - tt
     - model
     - 0.309
     - 0.186
     - 0.194
     - 0.143
   * - tt
     - transistors
     - 0.308
     - 0.186
     - 0.194
     - 0.142
   * - slow
     - model
     - 0.235
     - 0.186
     - 0.193
     - 0.084
   * - slow
     - transistors
     - 0.234
     - 0.186
     - 0.194
     - 0.083
   * - fast
     - model
     - 0.445
     - 0.186
     - 0.193
     - 0.280
   * - fast
     - transistors
     - 0.446
     - 0.184
     - 0.194
     - 0.281

The model and transistor maps give the same driver INL within 0.002 LSB at
every corner, which is within the test's accuracy. The driver adds at most
0.28 LSB at the fast corner, where its THD is highest. The DNL is the SAR's
own, since a smooth map moves neighbouring levels together. The maps keep
only the in-phase part of each harmonic, so memory in the driver is not in
these figures.

2.2 Revision that added the model
---------------------------------

The same test on the model bench records of 1ad2392, the revision that added
the model, with the core extracted and the other cells from their schematics,
gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Map from
     - INL (LSB)
     - DNL (LSB)
     - SAR alone INL (LSB)
     - Driver INL (LSB)
   * - tt
     - model
     - 0.344
     - 0.185
     - 0.194
     - 0.182
   * - tt
     - transistors
     - 0.341
     - 0.185
     - 0.194
     - 0.180
   * - slow
     - model
     - 0.285
     - 0.185
     - 0.194
     - 0.133
   * - slow
     - transistors
     - 0.282
     - 0.186
     - 0.193
     - 0.131
   * - fast
     - model
     - 0.464
     - 0.186
     - 0.194
     - 0.305
   * - fast
     - transistors
     - 0.464
     - 0.186
     - 0.194
     - 0.303

The two maps agreed within 0.003 LSB, and the driver added at most 0.31 LSB
at the fast corner. The quadrature parts of the harmonics, which the maps
leave out, were up to 31 uV at the slow corner and 9 uV at tt in that run.
