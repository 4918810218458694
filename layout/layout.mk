# Sampler layout

.PHONY: layout

build/layout/hawtrak_sampler.gds: layout/sampler.py
	$(PYTHON) layout/sampler.py $@

# Draw the sampler core and its picture
layout: build/layout/hawtrak_sampler.gds
	GDS=$< PNG=doc/sampler_layout.png klayout -zz -r layout/render.py

# Sign-off reads the drawn sampler
signoff: build/layout/hawtrak_sampler.gds
