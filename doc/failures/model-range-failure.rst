Starts just past one period
===========================

The model bench starts the loop cold at 4.0 GHz with the whole line moved so that delay(0,0) is 251.0 ps and 252.0 ps, where the search cannot tell the line from one a period short and must end with a range failure. On the interim fits from the sign-off run of commit 264969c, with the controller that holds a constant STEP, ss reported the failure in both runs. tt and ff reported it at 251.0 ps, and at 252.0 ps they locked at two periods (coarse 15 at tt, coarse 24 at ff), because the count at coarse 0 is saturated there and the search's probe at coarse 0 does not run.

The fix belongs to the controller, which must end the search or tracking with a range failure whenever a count asks for a shorter line at coarse 0 and fine 0. The model bench prints range_failures_reported, the number of these two runs that end with the failure in STATUS and no lock, so that the fix shows at every corner on that run's own fit.
