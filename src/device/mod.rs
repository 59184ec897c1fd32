pub mod fit;
pub mod pair;
