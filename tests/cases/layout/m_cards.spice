* -----------------------------------------------------------------------------
* m_cards.spice  MOS devices written as M cards
* -----------------------------------------------------------------------------
.subckt cards d g s b
M1 d g s b nch w=2u l=0.5u nf=2
M2 s g d b nch w=1u l=0.5u
M3 d g s b nch w=1u l=1u
.ends cards
