Pump reference: loop gain low at ss with a plain bias current
=============================================================

With V_R taken from the same PTAT plus CTAT sum as the other outputs, the loop gain from the model bench's proportional run, repeated in a scratch script with 14 reference cycles of lead-in, was 0.162 at tt and 0.098 at ss with the oscillator committed at the time, and G_p measured against the bias current was 18 % low at ss and 15 % high at ff. The ratios of the design hold only where the devices follow their resistors, and two effects do not: the transconductor's input pair runs in weak inversion, so its own 1/gm, about a fifth of the degenerated total, grows with temperature, and the pump's reference at ss ran out of headroom once V_R rose with it.

Three changes brought it back. The pump's sources were widened (``cp-source-headroom-ss.rst``), the rest current's sinks were cascoded (``pumpref-rest-sink-offset.rst``), and V_R is now taken from 18 PTAT fins and 1 CTAT fin, so that it rises with temperature faster than the bias current and makes up for the transconductor. V_R was then lowered to 0.19 V at tt so that the follower keeps its headroom at ss, where the tilt raises it. In the same scratch runs, on the oscillator committed next, the loop gain was then 0.166, 0.150 and 0.177 at tt, ss and ff before the last trim of ``rref`` from 10.2 to 9.75 kOhm.
