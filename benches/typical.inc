* ============================================================================
* typical.inc   The design's declared typical figures
* ============================================================================
* Typical output-stage quiescent current of one half, in uA, as the iq bench
* measures it at tt_1p20V_27C; read by the decks as v(iqtyp).
VIQTYP IQTYP 0 1.72
* The same for the core alone on the core bench's loads, read as v(iqcore).
VIQCORE IQCORE 0 1.72
