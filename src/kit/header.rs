pub use crate::liberty::header::{Header, OperatingConditions, read_header, unit_scale};
