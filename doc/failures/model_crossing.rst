Model's delay at +2 mV at tt, 125 C
===================================

`signoff sim signoff/copsa.toml model --corner tt` also ran the bench at tt with the temperatures of
the project row model_sense_delay_35mv, -40 C and 125 C, which are crossings of the specification's
ranges and not corners of the model_delay_agreement row. At tt, 125 C the model gave 0.528 ns from
sae_g to q at +2 mV against 0.652 ns on the extracted core, an 18.9% gap. Every other comparison
point there was within 1.3%, and tt, -40 C gave 2.8%.

Cause: at +2 mV the latch input lies on the output latch's missed first try, the step that the
model's slow branch interpolates between the fit reads on either side of it (doc/model.rst). At tt,
125 C the transistors missed the first try at +2 mV while the interpolation placed that read on the
fast side. This was seen in that one run and was not looked into further.

Fix: none yet. The crossing is listed in ``signoff/pending``; the five corners of the row hold within
5.9% in the whole CI run.
