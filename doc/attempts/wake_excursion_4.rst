Wake-up excursion, attempt 4: second stage ramped with the Miller capacitor empty
=================================================================================

The first-stage output (first) was held at out in power-down, which leaves the Miller capacitor empty, and both
second-stage devices were ramped over about 5 us. The NMOS got a series NMOS in its source with the gate on a
ramp, and the PMOS gate was fed through an RC from pbias. Run: ``signoff sim signoff/spelt_whip.toml powerdown
--corner C --schematic`` at tt, ss_cold and ff_cold, on 2026-12-23, on a copy of the schematic.

The peak of \|out - vref\| after pd falls was 958 mV at tt and 1051 mV at ff_cold. No figure was written down
for the ss_cold run, and the copy of the schematic was not kept, so this record gives none for ss_cold. The loop
latched with first at the rail while the NMOS was still starved, and out then swung low. Not adopted, since the
jump is larger than in attempts 1 and 2. The cause and the other attempts are described in Wake-up from
power-down.
