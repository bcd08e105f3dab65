Layout: rows placed over their own routing channel
==================================================

Symptom
   After the pads were mended, Magic still reported n-well spacing errors between the PMOS
   rows, and the plot showed metal3 tracks running through the row above.

Cause
   The script placed every row first and sized the channels afterwards, so each row started
   1.2 um above the one below, whatever the number of tracks its channel needed.

Fix
   The script sizes each channel from the nets of its row as soon as the row is drawn, and
   starts the next row above it. The layout then had no errors in Magic's rules.

Run
   Magic DRC of the layout script's output.
