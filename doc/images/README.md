The images in this folder are generated, not drawn. `make plots` writes hebrailamp_classab_layout.png from the GDS that `make layout` draws, with layout/plot_layout.py, and the curves with hebrailamp/plots.py from the decks under plots/ and the values.csv of the sign-off run given as VALUES.
