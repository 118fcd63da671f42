# Point figures against a reference run

namespace eval vacap::accuracy {}
