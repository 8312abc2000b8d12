Design notes
============

Each entry records a design failure met while building Okemod: what failed, the cause and the fix. Figures
come from the schematic (transistor level, no layout) unless an entry says otherwise, and name the run that
made them.

