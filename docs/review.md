# Design review table

The findings of the plan's review (`design-review.md` in the lead's shared folder, R1 to R5)
and of the second review (issue 4), each with the test or run that shows it, its figure, the
run that made the figure, and its status. Figures are from the sign-off run named in the
README's results section unless a row says otherwise.

| Finding | Test or run | Figure (corner) | Status |
|---|---|---|---|
REVIEW_ROWS
