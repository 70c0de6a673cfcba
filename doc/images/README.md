The images in this folder are generated, not drawn: `make plots` writes hebrailamp_classab_layout.png from the GDS that `make layout` draws, with layout/plot_layout.py.
