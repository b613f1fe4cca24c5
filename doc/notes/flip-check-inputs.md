# Flip check voided every run

After the flip check was hardened to clear its node inputs once used (so a missing node could
not reuse the previous cell's data), every screen run was voided. The decks set those inputs
once for both backgrounds.

The inputs are now set before each check.
