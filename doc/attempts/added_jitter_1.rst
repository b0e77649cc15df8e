added_jitter, attempt 1: quieter control paths
==============================================

Change
   ref1 filtered, 100 uA lift followers, the threshold ladder at 60 uA,
   25 uA steering, degenerated bump mirrors, and every signal pair sized so
   that its flicker stays at a quarter of its thermal noise.

Commit
   f0186bf

Figure
   2059 fs at tt on the schematic, from the jitter bench. Not run at
   ss_cold.

What it showed
   Quieter control paths left the figure far above 600 fs, and the next
   attempt went after the output buffer's CMOS path and the limiter's input
   pair.
