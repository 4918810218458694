# Sampler and switches layout

.PHONY: layout

build/layout/hawtrak_sampler.gds: layout/sampler.py
	$(PYTHON) layout/sampler.py $@

build/layout/hawtrak_switches.gds: layout/switches.py layout/sampler.py
	$(PYTHON) layout/switches.py $@

# Draw both blocks and their pictures
layout: build/layout/hawtrak_sampler.gds build/layout/hawtrak_switches.gds
	GDS=build/layout/hawtrak_sampler.gds PNG=doc/sampler_layout.png klayout -zz -r layout/render.py
	GDS=build/layout/hawtrak_switches.gds PNG=doc/switches_layout.png klayout -zz -r layout/render.py

# Sign-off reads the drawn blocks
signoff: build/layout/hawtrak_sampler.gds build/layout/hawtrak_switches.gds
