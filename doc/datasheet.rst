.. Written by doc/datasheet.py from the runs named below; edit the script, not this file.

karbiquad datasheet
===================

karbiquad is a 1.0 MHz bandpass biquad with a Q of 2 for the low-IF channel of a duty-cycled
wake-up receiver, on SKY130 at 1.8 V. Two voltage differencing buffered amplifiers (VDBAs), each
a PMOS-input differential flipped voltage follower transconductor with an NMOS source follower,
form the two-VDBA biquad in its bandpass connection with two grounded MIM capacitors and one
grounded poly resistor. A constant-gm bias makes the transconductances follow 1/R, and a 4-bit
current DAC trims the remaining RC spread, from its 4-bit pin code or from the 7-bit loop
code that the tuning logic sets by calibration: the biquad then oscillates at its own
natural frequency (kbq_osc), and a comparator (kbq_comp) squares it for the logic's counter.
vref comes from the bias rather than from vdd, and the input quads sit in an n-well fed from
vdd through an RC filter.

::

               inp --5k-- C1 bottom plate               en   code[3:0]
                             |                          |       |
                             C1                     +------+ +-----+
    vref --p [VDBA1] z1 -----+                      | bias |-| DAC |-- ib1 -> VDBA1
         +--n        w1 --+                         +------+ +-----+-- ib2 -> VDBA2
         |                |                     vref vrz nbias vcas well
         |       +--------+
         |       +--p [VDBA2] z2 ---+---- C2 -- vss
         +-------+--n        w2     +---- R --- vrz
         |                   |      +---- [output driver] -- out (1 pF)
         +-------------------+

Sources
-------

Every figure below comes from the CI run of commit b7cf44d on a fresh clone (bash .ci/run, 2026-12-26), unless its line says otherwise. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C,
res and cap low); min and max are over those three, typ is tt. Each figure is tagged:

- extracted: the whole filter in ngspice with kbq_vdba1, kbq_vdba2, kbq_dac and kbq_outbuf
  from their extracted layouts and kbq_bias, kbq_osc and kbq_comp from their schematics
  (with junction areas and estimated wire loads);
- model: the Python model (``karbiquad/model.py``) with its parameters from the block benches
  of the same run and corner (the model bench, ``benches/model.py``).

Pins and operating conditions
-----------------------------

==============  ==================  =======================================================
pin             kind                function
==============  ==================  =======================================================
vdd, vss        supply              1.62 to 1.98 V, -20 to 85 C
en              CMOS input          1 runs the filter, 0 turns every current off
code0 to code3  CMOS input, static  tuning code, code3 is the most significant bit
loop_select     CMOS input, static  0: the DAC takes code0 to code3; 1: loop0 to loop6
loop0 to loop6  CMOS input, static  the tuning loop's code, 12 + L/4 LSB
osc             CMOS input          1 turns the filter into its calibration oscillator; 0 in use
cmp             CMOS output         the oscillation squared against vref, for the logic's count
inp             input               bandpass input through the mixer's 5 kOhm half
inn             input               the mixer's other half, left open
out             output              near vref (0.20 to 0.25 V), drives 1 pF
==============  ==================  =======================================================

Electrical characteristics
--------------------------

=======================  ===================================================  =====  ======  ======  =====  =========
parameter                condition                                            min    typ     max     unit   source   
=======================  ===================================================  =====  ======  ======  =====  =========
f0 after trim            best of the 16 codes                                 992.0  1002.5  1010.5  kHz    extracted
trimmed code                                                                  4      8       12             extracted
Q                        trimmed code                                         1.96   2.01    2.08           extracted
passband gain            from vinp - vinn, trimmed code                       -10.1  -9.8    -9.5    dB     extracted
f0 at code 0             tuning range                                         483    593     756     kHz    extracted
f0 at code 15            tuning range                                         1113   1344    1670    kHz    extracted
supply current, en high  trimmed code                                         11.87  13.50   15.72   uA     extracted
supply current, en low   DC                                                   0.40   0.50    1.19    nA     extracted
output noise             0.5 to 2 MHz, trimmed code                           139.2  154.2   171.4   uVrms  extracted
output noise             the same, model                                      139.6  154.5   171.7   uVrms  model    
input-referred noise     output noise over the passband gain                  414    476     551     uVrms  extracted
THD                      30 mVpp differential at f0                           -57.3  -56.3   -54.2   dBc    extracted
THD                      the same, model                                      -59.7  -59.5   -58.2   dBc    model    
1 dB compression         differential input at f0                             275    328     397     mVpp   model    
rejection                0.125 and 8 MHz against 1 MHz, code 8                20.8   24.7    24.7    dB     extracted
PSRR                     at f0, supply against differential input             52.6   54.2    56.5    dB     extracted
start-up                 bias within 5 % after a 10 us supply ramp            0.00   0.00    1.05    us     extracted
enable time              bias within 5 % after en rises                       2.40   2.48    2.71    us     extracted
turn-on time             out within 2 mV after en rises, en low 1 us to 1 ms  5.5    5.5     6.3     us     extracted
model f0 error           worst of the 16 codes                                0.74   0.79    0.84    %      model    
model Q error            worst of the 16 codes                                0.8    1.0     1.0     %      model    
model gain error         worst of the 16 codes                                0.04   0.04    0.05    dB     model    
output offset sigma      30 mismatch samples, code 8                                 4.26            mV     extracted
=======================  ===================================================  =====  ======  ======  =====  =========

The passband gain is that from the differential input, of which the bandpass connection uses
the inp half. The input-referred noise is the output noise over that gain. The offset is from
30 fixed-seed mismatch samples at tt. The model's THD comes from cubic fits of each block's DC
transfer at the filter's own operating point; its second harmonic is that of VDBA2 carrying
R's DC current (see the design notes). PSRR is the project's own row (at least 40 dB at every
corner), not one of the specification's.

Curves
------

.. image:: datasheet_response.png

.. image:: datasheet_f0_code.png

The model's f0 of every code lies within the model f0 error above of the transistors' at each
corner; the shaded band is the specification's 960 to 1040 kHz.

.. image:: datasheet_noise.png

.. image:: datasheet_thd.png

THD against amplitude comes from the model (its cubic fits of each block's DC transfer and a
describing function for compression), so it holds while the blocks stay near their cubics; the
points are the transistors' THD at 30 mVpp from the trim bench. The grey line is the
specification's limit of -35 dBc.

.. image:: datasheet_startup.png

Self-calibration
----------------

With ``osc`` high the biquad oscillates at its own natural frequency, and the tuning logic
(``rtl/kbq_tune.sv``) counts the comparator's rising edges over four periods of a 32.768 kHz
clock and sets the loop code by successive approximation; ``done`` rises at the end. A receiver
calibrates again after its supply or its temperature has moved, since f0 at a fixed code
follows both. The oscillation runs below the bandpass f0 at the same code, since VDBA2's n
input then sits at vref; the logic's target count takes the design ratio of 0.97817, measured
once at tt. The figures below are from the same run: the whole filter in transistors with the
logic in d_cosim (the tune bench), and the oscillator alone at loop codes 0, 64 and 127 (the
osc bench).

========================  ==================================================  ======  ======  ======  ====  =========
parameter                 condition                                           min     typ     max     unit  source   
========================  ==================================================  ======  ======  ======  ====  =========
f0 after calibration      one whole calibration, logic in d_cosim             992.0   992.0   997.1   kHz   extracted
loop code chosen                                                              15      31      48            extracted
Q at that code                                                                1.95    2.01    2.08          extracted
calibration time          osc rising to done rising                           1312    1312    1312    us    extracted
calibration-only current  mean while osc is high, less that after done        2.87    3.65    5.22    uA    extracted
oscillation start         to 90 % of its amplitude, loop codes 0, 64 and 127  5.9     9.2     11.3    us    extracted
oscillation over AC f0    mean of loop codes 0, 64 and 127                    0.9779  0.9793  0.9798        extracted
frequency error           after the design ratio, worst of those codes        -1.61   -1.41   -1.35   %     extracted
w1 amplitude              largest of those codes                              22.0    26.2    31.1    mV    extracted
========================  ==================================================  ======  ======  ======  ====  =========

.. image:: datasheet_calibration.png

At ff with res and cap high, -20 C and 1.8 V (``signoff/calibration.toml`` in the same run),
one whole calibration ends on loop code 59 at 986.4 kHz, and the oscillator alone
at loop code 64 holds 20.4 mV peak at w1 between 170 and 200 us after osc rises.

Over 30 mismatch samples at each of the two range-end crossings (ff, res and cap high, 85 C,
and ss, res and cap low, -20 C) the loop code nearest 1.0 MHz gives f0 from 990.5 to
1008.0 kHz (the yield configuration of the same run, each code's f0 from an AC fit).
That is the reach of the loop's code over mismatch, not the closed loop's yield, which
``make loop-yield`` runs outside CI.

The tuning logic through the stock OpenROAD flow (``flow/flow.sh``, platform sky130hd),
from the flow's own reports in the same run:

==================  ===============================  =====  ====
parameter           condition                        value  unit
==================  ===============================  =====  ====
standard-cell area  sky130_fd_sc_hd, routed          4820   um2 
leakage             slow corner (ss, 1.60 V, 100 C)  3025   nW  
leakage             fast corner (ff, 1.95 V, -40 C)  4.2    nW  
setup slack         slow corner, 5 % derate          8.90   ns  
hold slack          fast corner, 5 % derate          0.18   ns  
==================  ===============================  =====  ====

Layout and area
---------------

kbq_vdba1, kbq_vdba2, kbq_outbuf and kbq_dac are drawn by their scripts in ``layout/``, and
their areas come from the sign-off of their own configurations (``signoff/CELL.toml``) in the
same run. kbq_bias, kbq_osc, kbq_comp and the top level's C1, C2 and R are not drawn yet; their area is an
estimate from the netlists (each MIM plate with 1.5 um around it, each poly resistor body at
three times its area for a serpentine, every other device at twice its gate and contact
extent), reported and not bound.

================================================  ==========
part                                              area (um2)
================================================  ==========
MIM capacitors, estimate                          18867     
poly resistors, estimate                          22529     
kbq_bias, kbq_osc and kbq_comp devices, estimate  5259      
kbq_vdba1, drawn                                  684       
kbq_vdba2, drawn                                  701       
kbq_outbuf, drawn                                 250       
kbq_dac, drawn                                    3614      
total                                             51904     
================================================  ==========

.. image:: layout.png

Tuning at the crossings (model record)
--------------------------------------

The model of every code at the seven crossings of ``crossings/karbiquad.toml``, from ``make
records``, which runs the model bench at each crossing outside CI; this table is from
make records on commit b7cf44d (2026-12-26). The code is the one that the crossing's own transistor runs pick; the f0 error is
the model's worst over the 16 codes against those runs.

================  =========================  ====  ========  ====  =========  =============  ============
crossing          f0 of codes 0 to 15 (kHz)  code  f0 (kHz)  Q     gain (dB)  noise (uVrms)  f0 error (%)
================  =========================  ====  ========  ====  =========  =============  ============
ff_hot_vdd_low    523 to 1192                11    1019.4    2.02  -9.7       171            0.85        
ff_rc_high_cold   450 to 1047                14    1008.6    2.14  -9.3       141            0.81        
ff_rc_high_hot    444 to 1017                15    1016.6    2.10  -9.4       168            0.71        
ss_cold_vdd_high  688 to 1548                5     986.1     2.02  -9.8       140            0.70        
ss_hot            613 to 1371                7     977.7     1.98  -9.8       168            0.72        
ss_rc_low_cold    825 to 1863                2     969.7     1.96  -10.2      143            0.87        
ss_rc_low_hot     811 to 1792                3     1017.7    1.94  -10.1      172            0.75        
================  =========================  ====  ========  ====  =========  =============  ============
