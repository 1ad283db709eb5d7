Icarus functions in the fit package
===================================

The first fit package did not compile in Icarus 13. A function with an output argument gave "Function arguments must be input ports", and an unpacked array argument gave "Subroutine ports with unpacked dimensions are not yet supported". A ``case`` on the key name compiled as a vector compare again (see the note on the case statement on a string), and a string chosen by ``?:`` in ``$display`` came out padded to the longer string, which the model's log reader refused. The package now leaves a parsed number in a package variable, returns the drift temperatures one at a time, tests keys with an if/else chain, and prints each string from its own ``$display``.
