Weak phase buffer at ss
=======================

With a 12/10-fin output stage, a phase output did not reach 90% of the swing within a 125 ps half period at ss. A 24/20-fin stage gives 10-90% edges of 42/40 ps at tt, 72/64 ps at ss and 26/26 ps at ff. The buffer now has the 24/20-fin stage.
