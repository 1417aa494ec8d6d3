# vco_core layout: port labels in the subcells

The first assembled core failed `signoff extract` with "the port tank_p has no label on a drawn shape of
the top cell": the tank rails and their labels were drawn only inside the strip's subcells. Sign-off reads
ports from shapes in the top cell alone.

The top cell now paints both TopMetal1 rails over the whole strip and labels tank_p and tank_n on them, as
it does the buses and the enable lines.
