# Run time of the SRO chain decks

Both SRO decks of the model bench (model/blocks/sro.sp and sro_trains.sp) run the pair as the loop connects it,
with the PFD output stages, one bias cell and spice/sampler_bank.spice on the taps. The sampler bank makes them
about six times slower than the pair with its clock buffer alone. A 60 ns scratch copy at typical took 29.4 s
with the bank, 14.8 s with the ten sampling flip-flops alone and 5.1 s without any, and nine tenths of the time is
spent loading the PSP devices. The delay flip-flops and XORs reach the taps only through the sampling
flip-flops' inputs. With the whole bank taken away, the trains deck's per-clock state errors still correlate 0.97
and 0.99 with those of the bench (sro-state-error.md).

The decks keep the whole bank. So that both fit into about 8 minutes of one core at a corner, the duty deck is 378
ns long (six PFD periods a window at the inner duties) and the trains deck compares 90 clocks. At typical they took
177 s and 277 s on a shared host with six other simulations running. With the sampling flip-flops alone the same
time would hold about twice as many clocks.
