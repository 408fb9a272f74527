"""pennon-ring: measurement, nominal model and production trim of the eight-phase ring.

record   read and validate the decks' records and their sidecars (RecordError, StaleRecord)
measure  ring figures from one record, all behind one sustained-oscillation check (R5)
nominal  the design's nominal parameters, the only model the trim may use (R4)
chip     the Chip interface the trim drives (set codes, enable, record)
trim     the production trim: three runs at most, 27 C, 1.2 V (architecture section 5)
synth    a synthetic chip (the ring's equations) for the tests
"""
