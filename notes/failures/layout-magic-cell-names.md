# Magic cell names and bounding box

Symptom: the first bias tile's GDS named its cell build/layout/ring_bias, and ext2spice could not
find its .ext file; a FIXED_BBOX property made the stage tile's GDS boundary twice its size.

Cause: `save build/layout/ring_bias.mag` names the cell after the whole path, and FIXED_BBOX is read
in other units than the ones it was given in.

Fix: the scripts cd into build/layout and save by the bare cell name, and set no FIXED_BBOX: the
drawn shapes span exactly 0 to W and 0 to H.
