# The override sweep read each code before it settled

- Seen: the cal bench at tt put the zero of the residual near code 16.5 while a DC sweep of the codes put it near code 13.5.
- Cause: the override word reaches the code lines two clock edges after its bench edge (synchroniser, then the code register), about 150 ns into its 200 ns slot, so a sample at 190 ns read the new code 40 ns after it arrived.
- Fix: the cal post now decodes the word carried by the code and swap lines and samples each word 5 ns before its own stretch ends; the run was lengthened to 19 us so that the last word is whole.
- Shown by: the cal bench's residual table, which now matches the operating-point sweep of the codes.
