# loop: transistor run found no operating point with KLU

With `klu` in the option lines, the transistor run at tt failed its operating point under every retry (`itl1=400`, `noopiter`, the defaults, `gmin=1e-13`), both with every cell on transistors and with the prescaler behavioural. The log showed the same NaN from the first Newton iteration as in the note on the loop operating point, then failed gmin and source stepping. The settling deck converged with KLU and `itl1=400`.

The same transistor decks with the default sparse solver and `noopiter` converged in about 12 s, including the deck with the transistor prescaler. Both loop decks now end their options with `.option sparse noopiter`, which overrides the `klu` of the corner header, and the fit decks keep KLU.

In later runs of the same decks, after the level_up latch header was added, KLU with `noopiter` found the operating point of both loop decks at tt, slow and fast. What changed it was not traced, since the header had not cured it at first. Its transient gave the same figures as the sparse solver, about a quarter faster a time point in the transistor run. Both loop decks now end their options with `.option klu noopiter`. The ring decks keep Sparse 1.3, because KLU with `noopiter` still lost the ring bench's operating point at tt.
