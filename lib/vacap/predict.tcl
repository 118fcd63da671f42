# Centre prediction from second differences

namespace eval vacap::predict {}
