Split quad shorted or opened its LO rails
=========================================

The first two drawings of the quad with each switch in two halves failed the LVS match of `signoff extract signoff/niara_core.toml niara_core`. The first reported four NMOS classes more in the layout than in the schematic and one net more, with two gates of LOG_P on a net of their own. The second reported LOG_P and LOG_N shorted.

Cause
  Each row drew its LO rails only over the gate stubs that reached them. LO_P lies on the left in the lower row and on the right in the upper row, so the two LOG_P segments never met and the upper row's LO_P halves floated. With the rails drawn across the whole quad, the stubs then collided. The upper row is a half turn of the lower, so a column holds stubs of both rows at the same x. A lower stub reaching the far rail (LOG_P) and an upper stub reaching its far rail (LOG_N) overlap on Metal1 between the two rails.

Fix
  Both rows draw both LO rails from the quad's far side to their termination resistors. The lower row's stubs stand 0.5 um left of the quarter points of each half and the upper row's 0.5 um right of them, so the half turn maps each stub onto a stub of the same net and two stubs of one column stand 1 um apart. The core then matched its schematic, and the symmetry check reads LOG_P and LOG_N at 24.2 and 24.1 fF.
