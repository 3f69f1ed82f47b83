.. Written by doc/datasheet.py from the runs named below; edit the script, not this file.

karbiquad datasheet
===================

karbiquad is a 1.0 MHz bandpass biquad with a Q of 2 for the low-IF channel of a duty-cycled
wake-up receiver, on SKY130 at 1.8 V. Two voltage differencing buffered amplifiers (VDBAs), each
a PMOS-input differential flipped voltage follower transconductor with an NMOS source follower,
form the two-VDBA biquad in its bandpass connection with two grounded MIM capacitors and one
grounded poly resistor. A constant-gm bias makes the transconductances follow 1/R, and a 4-bit
current DAC trims the remaining RC spread.

::

               inp --5k-- C1 bottom plate               en   code[3:0]
                             |                          |       |
                             C1                     +------+ +-----+
    vref --p [VDBA1] z1 -----+                      | bias |-| DAC |-- ib1 -> VDBA1
         +--n        w1 --+                         +------+ +-----+-- ib2 -> VDBA2
         |                |                          vref vrz nbias
         |       +--------+
         |       +--p [VDBA2] z2 ---+---- C2 -- vss
         +-------+--n        w2     +---- R --- vrz
         |                   |      +---- [output driver] -- out (1 pF)
         +-------------------+

Sources
-------

Every figure below comes from the CI run on a fresh clone of commit 2248a16 on 2026-12-25 (bash .ci/run), unless its line says otherwise. The corners are tt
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
inp             input               bandpass input through the mixer's 5 kOhm half
inn             input               the mixer's other half, left open
out             output              near 0.12 vdd, drives 1 pF
==============  ==================  =======================================================

Electrical characteristics
--------------------------

=======================  =========================================  =====  ======  ======  =====  =========
parameter                condition                                  min    typ     max     unit   source   
=======================  =========================================  =====  ======  ======  =====  =========
f0 after trim            best of the 16 codes                       976.4  1016.6  1016.6  kHz    extracted
trimmed code                                                        3      8       12             extracted
Q                        trimmed code                               1.90   2.00    2.08           extracted
passband gain            from vinp - vinn, trimmed code             -10.2  -9.8    -9.5    dB     extracted
f0 at code 0             tuning range                               492    609     783     kHz    extracted
f0 at code 15            tuning range                               1111   1354    1693    kHz    extracted
supply current, en high  trimmed code                               10.33  11.67   13.14   uA     extracted
supply current, en low   DC                                         0.19   0.24    0.60    nA     extracted
output noise             0.5 to 2 MHz, trimmed code                 153.0  169.3   187.0   uVrms  extracted
output noise             the same, model                            154.9  171.6   188.5   uVrms  model    
input-referred noise     output noise over the passband gain        455    521     604     uVrms  extracted
THD                      30 mVpp differential at f0                 -55.1  -55.1   -53.6   dBc    extracted
THD                      the same, model                            -54.8  -54.5   -51.9   dBc    model    
1 dB compression         differential input at f0                   279    337     422     mVpp   model    
rejection                0.125 and 8 MHz against 1 MHz, code 8      20.9   24.3    24.3    dB     extracted
PSRR                     at f0, supply against differential input   17.5   17.7    18.0    dB     extracted
start-up                 bias within 5 % after a 10 us supply ramp  0.00   0.00    0.05    us     extracted
enable time              bias within 5 % after en rises             1.76   1.92    2.11    us     extracted
model f0 error           worst of the 16 codes                      0.43   0.54    0.67    %      model    
model Q error            worst of the 16 codes                      0.7    0.8     0.9     %      model    
model gain error         worst of the 16 codes                      0.02   0.03    0.03    dB     model    
output offset sigma      30 mismatch samples, code 8                       4.52            mV     extracted
=======================  =========================================  =====  ======  ======  =====  =========

The passband gain is that from the differential input, of which the bandpass connection uses
the inp half. The input-referred noise is the output noise over that gain. The offset is from
30 fixed-seed mismatch samples at tt. The model's THD comes from cubic fits of each block's DC
transfer at the filter's own operating point; its second harmonic is that of VDBA2 carrying
R's DC current (see the design notes). PSRR is not a row of the specification and is stated
as measured.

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
MIM capacitors    6994      
res_high_po       19061     
other devices     4198      
kbq_vdba1, drawn  639       
total             30892     
================  ==========

.. image:: kbq_vdba1_layout.png

Tuning at the crossings (model record)
--------------------------------------

The model of every code at the seven crossings of ``crossings/karbiquad.toml``, from ``make
records``, which runs the model bench at each crossing outside CI; this table is from
make records of 2026-12-25 on commit 2248a16. The code is the one that the crossing's own transistor runs pick; the f0 error is
the model's worst over the 16 codes against those runs.

================  =========================  ====  ========  ====  =========  =============  ============
crossing          f0 of codes 0 to 15 (kHz)  code  f0 (kHz)  Q     gain (dB)  noise (uVrms)  f0 error (%)
================  =========================  ====  ========  ====  =========  =============  ============
ff_hot_vdd_low    544 to 1198                10    986.8     2.05  -9.5       191            0.60        
ff_rc_high_cold   471 to 1071                13    994.4     2.03  -9.5       153            0.56        
ff_rc_high_hot    461 to 1036                14    999.5     2.06  -9.4       186            0.56        
ss_cold_vdd_high  708 to 1566                5     1007.1    1.95  -9.9       154            0.42        
ss_hot            636 to 1364                7     986.9     2.06  -9.4       192            0.51        
ss_rc_low_cold    841 to 1855                2     983.7     1.91  -10.2      157            0.45        
ss_rc_low_hot     841 to 1776                2     972.3     1.95  -9.8       194            0.38        
================  =========================  ====  ========  ====  =========  =============  ============
