Design failures
===============

Each entry is a failure met while building the filter, with its cause and the fix.

Stability bench read the filter loop as positive feedback
---------------------------------------------------------
The first loop-gain sweep started at 100 Hz. Opened at an amplifier output, the return ratio there is dominated by the loop through the other two amplifiers, whose phase sits near 180 degrees below f0, so the bench refused the data as a reversed probe. The sweep now starts at 100 kHz, ten times f0, where the amplifier's own loop dominates and the phase starts near -90 degrees.
