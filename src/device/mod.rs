pub mod fit;
pub mod pair;
pub mod threshold;
