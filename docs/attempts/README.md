# Attempts at unmet rows

One file for each specification row that a design change tried and failed to meet, named
after the row, with one section per attempt: what was changed, the run that judged it
(command, corner, commit), the figure it gave, and why it fell short. A row may stand unmet
at a release only after three recorded attempts and an analysis that shows it out of reach.

Recorded so far: model_error (one attempt: two model faults fixed, the miss at tt open) and
bench-time (the architecture's CPU budget of the blocks bench, kept here beside the rows
because it stands on signoff/pending). The drift rows are unmet and not yet attempted; the
other rows on signoff/pending are unmet only because the part that measures them is not
built.
