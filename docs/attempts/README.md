# Attempts at unmet rows

One file for each specification row that a design change tried and failed to meet, named
after the row, with one section per attempt: what was changed, the run that judged it
(command, corner, commit), the figure it gave, and why it fell short. A row may stand unmet
at a release only after three recorded attempts and an analysis that shows it out of reach.

No row has a recorded attempt yet: every row not met so far is unmet because the part that
measures it is not built (signoff/pending).
