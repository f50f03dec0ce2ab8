# Wide met1 plates across the pump's channel break the wide-metal rules

Seen in the first drawn pump, in Magic's full DRC rules (met1.3a) and then in met1.2 of both decks. Each device row joins its channel side to a met2 track through a met1 plate as wide as the device. In branch B the transfer row's plate up to the FB track and the clamp row's plate down to it overlapped at the track, so the merged met1 was more than 3 µm in both directions and counted as wide metal. Magic's met1.3a (spacing of features attached to and within 0.28 µm of wide metal) then flagged the corners where the 0.23 µm contact strips of the transfer switch meet the bus under that plate.

The plates are now drawn as stripes of at most 1.5 µm with 0.4 µm gaps, so no met1 in the channel reaches the wide-metal size. Stripes of one net that land on one track less than 0.4 µm apart, from either row, are joined by met1 over the track itself. That removed the 0.07 µm slivers that two offset stripes had left (met1.2).

The findings and the fix come from `signoff run --only drc,lvs` on the drawn pump, which now passes in both decks.
