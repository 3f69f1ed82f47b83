.. Written by doc/datasheet.py from the runs named below; edit the script, not this file.

karbiquad datasheet
===================

karbiquad is a 1.0 MHz bandpass biquad with a Q of 2 for the low-IF channel of a duty-cycled
wake-up receiver, on SKY130 at 1.8 V. Two voltage differencing buffered amplifiers (VDBAs), each
a PMOS-input differential flipped voltage follower transconductor with an NMOS source follower,
form the two-VDBA biquad in its bandpass connection with two grounded MIM capacitors and one
grounded poly resistor. A constant-gm bias makes the transconductances follow 1/R, and a 4-bit
current DAC trims the remaining RC spread; a 7-bit loop code on the same DAC is there for an
on-chip tuning loop. vref comes from the bias rather than from vdd, and the input quads sit
in an n-well fed from vdd through an RC filter.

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

Every figure below comes from the CI run on a fresh clone of commit aa756f8 on 2026-12-25 (bash .ci/run), unless its line says otherwise. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C,
res and cap low); min and max are over those three, typ is tt. Each figure is tagged:

- extracted: the whole filter in ngspice with kbq_vdba1 from its extracted layout and the other
  blocks from their schematics (with junction areas and estimated wire loads);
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
inp             input               bandpass input through the mixer's 5 kOhm half
inn             input               the mixer's other half, left open
out             output              near vref (0.20 to 0.25 V), drives 1 pF
==============  ==================  =======================================================

Electrical characteristics
--------------------------

=======================  =========================================  =====  ======  ======  =====  =========
parameter                condition                                  min    typ     max     unit   source   
=======================  =========================================  =====  ======  ======  =====  =========
f0 after trim            best of the 16 codes                       998.1  1010.4  1020.0  kHz    extracted
trimmed code                                                        4      8       12             extracted
Q                        trimmed code                               1.94   2.00    2.07           extracted
passband gain            from vinp - vinn, trimmed code             -10.2  -9.8    -9.5    dB     extracted
f0 at code 0             tuning range                               490    600     765     kHz    extracted
f0 at code 15            tuning range                               1119   1351    1678    kHz    extracted
supply current, en high  trimmed code                               11.87  13.50   15.72   uA     extracted
supply current, en low   DC                                         0.29   0.36    0.86    nA     extracted
output noise             0.5 to 2 MHz, trimmed code                 138.1  153.3   170.6   uVrms  extracted
output noise             the same, model                            138.5  153.7   171.0   uVrms  model    
input-referred noise     output noise over the passband gain        413    475     551     uVrms  extracted
THD                      30 mVpp differential at f0                 -57.8  -56.7   -55.0   dBc    extracted
THD                      the same, model                            -58.3  -58.3   -58.0   dBc    model    
1 dB compression         differential input at f0                   277    331     403     mVpp   model    
rejection                0.125 and 8 MHz against 1 MHz, code 8      17.9   23.2    23.2    dB     extracted
PSRR                     at f0, supply against differential input   47.6   49.4    51.8    dB     extracted
start-up                 bias within 5 % after a 10 us supply ramp  0.00   0.45    2.45    us     extracted
enable time              bias within 5 % after en rises             1.06   3.22    4.42    us     extracted
model f0 error           worst of the 16 codes                      0.65   0.67    0.72    %      model    
model Q error            worst of the 16 codes                      0.5    0.7     0.7     %      model    
model gain error         worst of the 16 codes                      0.03   0.03    0.04    dB     model    
output offset sigma      30 mismatch samples, code 8                       4.53            mV     extracted
=======================  =========================================  =====  ======  ======  =====  =========

The passband gain is that from the differential input, of which the bandpass connection uses
the inp half. The input-referred noise is the output noise over that gain. The offset is from
30 fixed-seed mismatch samples at tt. The model's THD comes from cubic fits of each block's DC
transfer at the filter's own operating point; its second harmonic is that of VDBA2 carrying
R's DC current (see the design notes). PSRR is the project's own row (at least 30 dB at every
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

Layout and area
---------------

kbq_vdba1 is drawn by ``layout/kbq_vdba1.py``; its area comes from the sign-off of
``signoff/kbq_vdba1.toml`` in the same run. The rest of the filter is not drawn; its area is an
estimate from the netlists (each MIM plate with 1.5 um around it, each poly resistor body at
three times its area for a serpentine, every other device at twice its gate and contact
extent), reported and not bound.

================  ==========
part              area (um2)
================  ==========
MIM capacitors    16265     
res_high_po       10497     
other devices     8365      
kbq_vdba1, drawn  639       
total             35765     
================  ==========

.. image:: layout.png

Tuning at the crossings (model record)
--------------------------------------

The model of every code at the seven crossings of ``crossings/karbiquad.toml``, from ``make
records``, which runs the model bench at each crossing outside CI; this table is from
the model bench at the crossings on commit aa756f8 on 2026-12-25 (doc/crossings.rst; ff_rc_high_cold did not finish). The code is the one that the crossing's own transistor runs pick; the f0 error is
the model's worst over the 16 codes against those runs.

================  =========================  ====  ========  ====  =========  =============  ============
crossing          f0 of codes 0 to 15 (kHz)  code  f0 (kHz)  Q     gain (dB)  noise (uVrms)  f0 error (%)
================  =========================  ====  ========  ====  =========  =============  ============
ff_hot_vdd_low    530 to 1199                10    982.5     1.98  -9.8       168            0.69        
ff_rc_high_hot    449 to 1022                14    985.1     2.07  -9.5       166            0.58        
ss_cold_vdd_high  697 to 1556                5     995.7     2.01  -9.9       139            0.57        
ss_hot            621 to 1378                7     985.9     1.97  -9.9       167            0.59        
ss_rc_low_cold    836 to 1874                2     982.0     1.93  -10.2      142            0.72        
ss_rc_low_hot     822 to 1801                3     1028.7    1.92  -10.2      171            0.62        
================  =========================  ====  ========  ====  =========  =============  ============
