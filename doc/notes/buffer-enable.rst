Tap buffer left running while disabled
======================================

The tap buffer has no enable. While en is low its ac-coupled stages rest at their trip points, so
the outputs sit at 49% of vdd and the whole IP draws 4.60 mA (disabled bench, typical, schematic).
At enable (doc/img/enable_edges.png) all four outputs rise together about 0.25 ns after en and
stay high for 0.4 ns, because the line's common-mode step passes through the ac-coupled chains.
They then stay low for 0.6 ns, give notched and partial pulses for about 0.5 ns while the line
grows, and toggle cleanly from about 1.9 ns after en. Over the first 20 pulses of ck0 the largest
error of a high or low time against half a period is 253% of a period.

Gating it took more than a switch, because every node of the chain must be back at its operating
point before the outputs may toggle, and the line itself needs a few ns to reach full amplitude.
None of the attempts below landed, and the buffer is unchanged.

A transmission gate between the output stage and the pin, with the pin pulled low, let the output
stage keep its own self-bias while the pin was held. It lost too much swing, reaching 59 to 92%
of vdd at typical, depending on the stage lengths, and 45 to 54% at ss, 85 C and 1.08 V (buf bench,
schematic). The gate conducts poorly near mid-rail at 1.08 V, and the output stage's own swing was
not rail to rail there.

A pmos header on the output stage with a pull-down on the pin, the stage's gate biased from a vdd/2
divider, and a release flip-flop clocked from that gate worked with en high from the operating
point. With a real enable edge the pmos gate bias then took tens of ns to recover. The bias device
(20 to 30 uA) must recharge six pmos gate coupling capacitors of about 0.8 pF in all, and each
stage's dc step at enable kicks the next stage's gates through their coupling capacitors, which
recover through 59 kohm and 24 kohm (time constants of 8 to 15 ns). Keeping the bias on and switching
each stage at its pmos source instead still left about 80% of vdd at the output 20 ns after enable
and 88% after 35 ns (typical). At the slow corner the flip-flop's clock inverter, fed from a gate that
swung only 0.35 V pp during the hold, never toggled, so the outputs were never released.

Holding the pin low also conflicts with the self-biased output stage, whose gate is biased from
the pin through 24 kohm. A held pin drags the gate to 0 V, and after release the gate slews back for
several ns while the pulses widen from zero, which is the runt that the hold was meant to remove.
Biasing that gate from a fixed level instead raised the offset (doc/notes/buffer-current-drive.rst).

A working gate needs the pmos gate bias held on while disabled with low-resistance gate bias paths,
the output stage kept at its operating point through the hold, and a release clocked by a signal
that toggles at the slow corner.
