agobipolarexciter datasheet
===========================

The exciter drives a piezoresistive sensor, connected between EXC and COM,
with a square-wave current of plus and minus 1.00 uA at 10 kHz. COM is held
at VDD/2, so the sensor voltage swings symmetrically about mid-supply. The
IP takes its current from an on-chip reference with no resistor, and you set
its value once with the 5-bit trim code at 27 C and 1.2 V.

Operation
---------

RST_N is synchronised to CLK by two flip-flops, and the sequencer then
counts the clock modulo 100, starting at count 0. The source drives EXC for counts 0 to 50 and
the sink pulls EXC for counts 50 to 99 and 0, so each reversal keeps both
paths on for one clock period (make before break). A mirror that is not on
EXC is steered to COM, so both mirrors run all the time and the reference
never sees a load step. POL is high in counts 0 to 49. It rises as the
source's switch to EXC closes and falls as the sink's closes, one clock
before the source's switch opens.

While RST_N is low, both mirrors are parked on COM and the sensor carries no
current. The outputs of the sequencer are registered, so no phase can
glitch, and leaving park the sink stays on COM until its half of the period.
The flip-flops power up in any state, so until RST_N or the first clock edge
acts, the bridge closes a mirror's switch to COM whenever its switch to EXC
is open. Hold RST_N low while the supply comes up if the sensor must carry no
current before the first period.

.. image:: plots/excite_tt.png

The plot comes from the excite bench at tt (the reference core, OTA and
start-up extracted from their layouts and the other blocks as schematics,
the last check of 2026-12-25, drawn by ``make plots``): start-up and park
until RST_N rises at 80 us, then one excitation period with trim code 11.

Trim
----

TRIM[4:0] is static. Code 16 is nominal, and each code moves both polarities
together by about 1.4% of the code-16 current. The code that gives the mean
of both polarities nearest 1.00 uA is found at 27 C and 1.2 V and then held.

.. image:: plots/trim_tt.png

The plot comes from the trim bench at tt (the same netlists and check),
which counts through every code in one transient with 5 us per code.

Start-up
--------

The reference has its own start-up circuit, which releases on a copy of the
reference current. After a 1 us supply ramp, the sensor current is within
1% of its final value 20 us after the supply reaches 90% (startup bench,
tt, the same netlists and check). The plot shows the flip-flops
powered up at zero, with RST_N tied high: the bridge holds both mirrors on
COM until the sequencer's third clock edge, and the sensor voltage rises
once the reference has come up. With a 1 ms ramp at slow the current
stays about 1% low until the ramp ends, so it is within 1% only 104.5 us
after the 90% point (startup bench, slow, the same check).

.. image:: plots/startup_tt.png

Limits and figures
------------------

The limits and every figure measured so far, with the run that made it, are
in the results table of the project overview. The figures come from the
reference core, OTA and start-up extracted from their layouts and the
other blocks as schematics. At tt the whole circuit, sequencer included,
puts 19.87 mV peak-to-peak across a 10 kOhm sensor after the trim at 27 C
and 1.2 V, and takes 12.2 uW from the supply (excite bench, tt, the last
check of 2026-12-25). After one trim the current stays within 2.54% of
1.00 uA from -20 to 85 C at every corner (trim bench). The start-up with a 1 ms ramp at
slow and the reference's spread over mismatch are the rows still missed.
