added_jitter, attempt 4: filtered bias, rebuilt converter, corrected estimate
=============================================================================

Change
   The bias diode reaches the tails through an 8 Mohm filter (the nbias term
   from 514 to 143 fs), the converter was rebuilt with the headroom that it
   lacked, and the estimate holds each CML stage at its real crossing and
   takes the buffer's single-ended stages back to their inputs.

Commit
   38cf414

Figure
   1234 fs at tt and 1288 fs at ss_cold (``signoff sim`` of the jitter bench,
   extracted core, estimate from .noise).

What it showed
   The slow nodes (ctl1, ctl2, nbias and the gate offset) make 493 fs of the
   600 fs by themselves at tt. Scaling every block to its share of the rest
   needs 10.9 times its current, 159 mA in all, and 52 mA even with the slow
   nodes silent, against the 16 mA that the whole doubler may draw.
