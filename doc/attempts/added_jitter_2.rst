added_jitter, attempt 2: quieter converter and limiter input pair
=================================================================

Change
   The output buffer's converter at 0.8 mA with larger inverters and NAND,
   and the limiter's input pair at w = 80, l = 0.7.

Commits
   91b6ad1 (schematic) and 8fba418 (extracted core); 7a9d8d1 counts the
   limiter as two stages.

Figure
   1723 fs at tt on the schematic and 1719 fs on the extracted core, from the
   jitter bench. Counted with the limiter as two stages, 1457 fs at tt and
   1450 fs at ss_cold on the extracted core.

What it showed
   At commit 7a9d8d1 the largest terms at tt were the limiter's stage 1
   with its gate resistor (747 fs), the converter (742 fs), nbias (514 fs)
   and the limiter's stage 2 (501 fs), so no single block held the rest of
   the way to 600 fs.
