# ----------------------------------------------------------------------
# plot.mk  exports the ota sheet as a picture
# ----------------------------------------------------------------------

XSCHEM   ?= xschem
XVFB_RUN ?= xvfb-run -a -s "-screen 0 1920x1080x24"

# xschem prints only from an open window, so the export runs under Xvfb
# (Debian package xvfb). The light colour scheme suits a printed page.
doc/ota_schematic.png: xschem/ota.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p $(HOME)/.xschem
	$(XVFB_RUN) $(XSCHEM) --rcfile xschem/xschemrc --tcl 'set dark_colorscheme 0' \
	  --command 'xschem print png $(CURDIR)/$@ 4000 1400; exit' $<
	@test -s $@ || { echo "make: xschem wrote no picture of $<"; exit 1; }
