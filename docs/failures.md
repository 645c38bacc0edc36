# DUMAQ design failures

Each note gives the symptom, its cause and the fix, in the order the failures were met.

