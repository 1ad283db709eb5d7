Spacing seeds read before they settled
======================================

The spacing bench runs every seed from the operating point at the lock code, where each released plate sits at vss. The line then reads 42 ps short on the first edge at ss and its delay still moves by 0.13 ps a cycle after ten edges. The spacings referred to lock settle much faster, because every segment carries the same released plates, but not at once. With three unmeasured edges the anchor seed's referred spacings still moved by 0.27 ps between its last two edges at ss, and seed 2017 by 0.060 ps at tt, so the bench stopped on its settling limit of 0.05 ps (development runs of the spacing bench at tt and ss).

A run of the anchor seed over twelve edges at ss showed the referred spacings moving by 0.09, 0.04, 0.02 and 0.015 ps a cycle from about the fifth edge, and with five and seven unmeasured edges the anchor still moved by 0.072 and 0.039 ps at ss, too close to the limit for thirty seeds. The bench now leaves nine edges unmeasured at ss and five at tt and ff, and it still stops on any seed whose last two rows differ by more than 0.05 ps.
