Real-number model
=================

The model in ``model/`` is the converter on real-valued signals, one SystemVerilog module for each stage, with the correction logic's own RTL (``rtl/rsd_logic.sv``) on its decisions, so the model's bus is the logic's. ``make model`` compiles it with Icarus into ``build/model/model.vvp``. Every parameter is read from a file of key and value lines named by ``+parameters=``, and a missing key stops the run.

Stages
------

The SHA takes the input on the rising clock edge and holds ``sha_gain · vin + sha_offset_v / sha_beta``, with a Gaussian draw of ``noise_uv`` rms added to the input at each sample. Each sub-ADC and the flash compare their input with their trip points as their strobe rises (bit 0 is the lowest threshold, as in ``spice/subadc.spice`` and ``spice/flash.spice``). Each MDAC holds its input as its strobe rises and gives

``residue = (1 − settling) · (gain · vin − vref · (step1 · s1 + step2 · s2 + step3 · s3) + offset_v / beta)``

where unit k (1 to 3) is at s = +1 when decisions d(2+k) and d(3−k) are both set, at −1 when neither is and at 0 otherwise, as the DAC select of ``spice/mdac.spice`` sets it. Each module also holds the inverse of its equation, from which the driver gives the transition levels at the input.

The stages keep the converter's timing. The SHA samples as the clock rises, SUB1 and the flash decide and MDAC1 holds as it falls (lat2), and SUB2 decides and MDAC2 holds as it rises (lat1). The logic then takes D1 on the rise, D2 on the fall and D3 on the rise after each, and the word of a sample taken at a rise is on the bus from the third rise after it.

Parameters
----------

=====================================  ==============================================================
key                                    meaning
=====================================  ==============================================================
``vref``                               reference at the MDACs' switches, V (0.6 ideal)
``noise_uv``, ``seed``                 input-referred noise, µV rms, and the seed of its draws
``sha_gain``                           SHA gain (1 ideal)
``sha_offset_v``, ``sha_beta``         SHA OTA offset, V, and feedback factor (0.84)
``mdacN_gain``                         MDAC gain 1 + C1/Cf + C2/Cf + C3/Cf (4 ideal), N = 1, 2
``mdacN_dac1`` .. ``mdacN_dac3``       step of each DAC unit as a fraction of vref (1 ideal)
``mdacN_offset_v``, ``mdacN_beta``     MDAC OTA offset, V, and feedback factor (0.21)
``mdacN_settling``                     share of the residue left unsettled at the end of amplify
``sub1_trip_0`` .. ``sub1_trip_5``     SUB1 trip points, differential input, V (m Vref/8, m = −5, −3 .. 5)
``sub2_trip_0`` .. ``sub2_trip_5``     SUB2 trip points, V
``flash_trip_0`` .. ``flash_trip_14``  flash trip points, V (m Vref/8, m = −7 .. 7)
=====================================  ==============================================================

The ideal file (``model::ideal_parameters``) gives the ideal 8-bit transfer, code 128 being the first code above 0 V and one LSB 1.2 V/256.

Driver
------

``vvp -n build/model/model.vvp +parameters=FILE +out=FILE +stimulus=...`` writes one line for each conversion, the differential input in volts and the bus word in decimal.

==================================================  ==========================================================
stimulus                                            conversions
==================================================  ==========================================================
``ramp +start=V +stop=V +points=N``                 N equally spaced inputs from start to stop
``sine``                                            the converter bench's 64 samples on bin 29 at −0.5 dBFS (0.567 V peak differential), the first 3.5 periods in
``levels``                                          no conversion: each unit's name and every input at which it turns over
==================================================  ==========================================================

``+test_mode=1`` sets the logic's test-mode pin, which puts D1, D2 and D3 on DOUT[9:7], [6:4] and [3:0].

Model bench
-----------

The ``model`` bench (``meas/model_bench.tcl``) runs one ngspice process for each mismatch sample with two circuits. The first holds the SHA holding and both MDACs amplifying, each on its own static clocks (``benches/model_stages.sp``). Its operating point, with every OTA at unity DC feedback, gives the three OTA offsets, and a transient that moves the DAC units between −Vref, VCM and +Vref gives each MDAC's three steps, the gain being 1 plus their sum. The second holds the ladder and all 27 comparators, each on its own input through 1 kΩ and its stage's load, with lat2 for SUB1 and the flash and lat1 for SUB2 from copies of the clock generator's drivers (``benches/model_trips.sp``). Seven decisions of a successive approximation bracket every trip point to 0.75 mV within 47 mV of its threshold, at the ladder midpoint's common mode. The model then converts a ramp of 40 hits a code for the histogram (``meas/linearity.tcl``), the test sine and a test-mode ramp of 0.2 mV steps, and the tester (``meas/tester.tcl``) finds the 27 transition levels on the last. ``tester_error_mv`` is the largest distance of a level that the tester finds from the nearest level of the same unit that the model's own equations give.

The same decks serve the converter bench. ``model::block_deck NAME clocked`` adds a third circuit (``benches/model_clocked.sp``), MDAC1 and MDAC2 at the bench's clock with the clock generator, their own switches, SUB2 and the flash as loads, and six points of held input and decision count. The fitted gain, steps and intercept of each MDAC give its settling error against the static gain (``model::parameters``), and ``model::sine_sndr`` converts the test sine with the bench's noise.
