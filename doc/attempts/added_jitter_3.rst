added_jitter, attempt 3: quieter limiter gate network and stage 2
=================================================================

Change
   Ccouple doubled and Rgate halved (kT/C at the gate down by the square
   root of 2), and the limiter's stage 2 pair drawn at w = 120, l = 0.3
   (four times the area, against flicker). Tried on a copy of commit 7a9d8d1
   and not kept.

Figure
   1452 fs at tt from the jitter bench on the copy, extracted core, against
   1457 fs before. Not run at ss_cold.

What it showed
   Rgate's term fell from 358 to 329 fs and stage 2's pair from 343 to
   321 fs each, but the larger gates slowed stage 1's output and raised its
   pair's terms from 310 to 325 fs. Every stage is CML at a swing and delay
   that the specification fixes, so its capacitance grows with its current
   and its jitter falls only as 1/sqrt(I).
